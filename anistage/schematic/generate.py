# ---------------------------------------------------------------------------
# generate.py  Schematics, benches and netlists from the sizing result
# ---------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from ..budget import sizing
from ..layout import tech
from . import benches, circuits, xschem

GENERATOR = "anistage.schematic.generate"


def sheets(design):
    found = circuits.cells_of(design)
    return list(found.values()) + benches.benches(design, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write the xschem schematics of the stage and its benches, "
                                                 "and netlist them.")
    parser.add_argument("--design", type=Path, default=sizing.DESIGN_FILE)
    parser.add_argument("--out", type=Path, default=Path("build/xschem"), help="schematic folder")
    parser.add_argument("--netlist", type=Path, help="write each signed-off cell's netlist here")
    parser.add_argument("--benches", type=Path, help="write each bench's deck here")
    args = parser.parse_args(argv)
    try:
        design = sizing.read_design(args.design)
        for extra in ("bias", "cmfb"):
            if extra not in design:
                raise ValueError(f"{args.design} is not a sizing result: it lacks {extra}")
        written = xschem.write(sheets(design), args.out, GENERATOR, args.design.as_posix())
        print(f"wrote {len(written)} schematics and symbols in {args.out}")
        if args.netlist:
            for name in circuits.SIGNED:
                print(f"wrote {xschem.netlist(args.out / f'{name}.sch', args.netlist)}")
        if args.benches:
            for name in benches.NAMES:
                print(f"wrote {xschem.netlist(args.out / f'{name}.sch', args.benches, subcircuit=False)}")
            for name, schedule in benches.schedules().items():
                path = args.benches / f"{name}.json"
                path.write_text(json.dumps(schedule, indent=1) + "\n")
                print(f"wrote {path}")
    except (FileNotFoundError, ValueError, KeyError, xschem.SchematicError, tech.KitError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
