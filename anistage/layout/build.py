# ---------------------------------------------------------------------------
# build.py  Draws every primitive and sized cell into its own GDS
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import cells
from ..budget import sizing
from . import draw, logic, mim, mos, ota, stage, tech, tgate


def draw_cell(name, cell, kit="sky130A"):
    """A fresh layout holding cell, moved so that its bounding box starts at the origin."""
    library = tgate.Library(kit)
    if isinstance(cell, cells.Mos):
        drawn = mos.draw_mos(library.layout, name, cell)
    elif isinstance(cell, cells.TGate):
        drawn = tgate.draw_tgate(library, name, cell)
    elif isinstance(cell, cells.SwapSwitch):
        drawn = tgate.draw_swapsw(library, name, cell)
    elif isinstance(cell, cells.MimArray):
        drawn = mim.draw_caparray(library, name, cell)
    elif isinstance(cell, (cells.Gate, logic.Control)):
        drawn = logic.draw_cell(library, name, cell)
    elif isinstance(cell, ota.Ota):
        drawn = ota.draw_fdota(library, name, cell)
    elif isinstance(cell, stage.Stage):
        drawn = stage.draw_mdac15(library, name, cell)
    else:
        raise TypeError(f"no layout generator for a {type(cell).__name__}")
    box = drawn.cell.bbox()
    drawn.cell.transform(db.Trans(-box.left, -box.bottom))
    return library.layout, drawn.cell


def sized(design, kit="sky130A"):
    """The stage's cells whose parameters come from the sizing: its switches, the capacitor array and the OTA."""
    return {**cells.sized(design, kit), "fdota": ota.Ota(design), "mdac15": stage.Stage(design)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anistage.layout.build")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--design", type=Path, help="sizing result: draw the stage's sized cells too")
    parser.add_argument("names", nargs="*", help="cells to draw (default: every cell)")
    args = parser.parse_args(argv)

    try:
        catalogue = {**cells.catalogue(args.kit), **logic.catalogue(args.kit)}
        if args.design:
            catalogue.update(sized(sizing.read_design(args.design), args.kit))
    except KeyError as error:
        print(f"layout: {args.design} gives no {error} of a sized cell", file=sys.stderr)
        return 1
    except (FileNotFoundError, ValueError, TypeError, tech.KitError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    unknown = [name for name in args.names if name not in catalogue]
    if unknown:
        parser.error(f"no cell {', '.join(unknown)}; the cells are {', '.join(catalogue)}")
    for name in args.names or catalogue:
        layout, cell = draw_cell(name, catalogue[name], args.kit)
        draw.write(layout, cell, args.gds / f"{name}.gds")
        print(f"drew {name}: {cell.bbox().width() / 1000:g} x {cell.bbox().height() / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
