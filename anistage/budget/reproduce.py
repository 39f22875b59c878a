# ---------------------------------------------------------------------------
# reproduce.py  A fresh sizing held to the committed design file
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from . import sizing

PASS, FAIL, ERROR = 0, 1, 2

# The sections that the views are drawn from. The figures, constraints and errors are the budget's estimate of
# these sizes, each start's text and the table digests follow the simulator's last bits, and none is compared.
SIZED = ("devices", "currents_ua", "capacitors", "switches_um", "vcmi", "bias", "cmfb")

# Counts are compared exactly, whether the file writes them as 10 or 10.0.
COUNTS = ("fingers", "units", "sense_units", "refresh_units")

# The file keeps six significant digits, so a value that arithmetic moves across a rounding boundary changes by
# one unit in the sixth digit, up to 1e-5 of it. A sizing whose optimiser takes another path moves its values
# by far more, which no tolerance should pass.
RELATIVE = 1e-5


def leaves(value, path=()):
    """(path, value) of every leaf below value, keys in sorted order."""
    if isinstance(value, dict):
        for key in sorted(value):
            yield from leaves(value[key], (*path, key))
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from leaves(item, (*path, str(index)))
    else:
        yield path, value


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def difference(path, fresh, committed, relative=RELATIVE):
    """Why fresh differs from committed at path beyond the tolerance, or None."""
    name = ".".join(path)
    if not (_number(fresh) and _number(committed)):
        if fresh == committed and type(fresh) is type(committed):
            return None
        return f"{name} is {fresh!r} in the fresh sizing and {committed!r} in the committed file"
    if path[-1] in COUNTS or (isinstance(fresh, int) and isinstance(committed, int)):
        if fresh == committed:
            return None
        return f"{name} is {fresh!r} in the fresh sizing and {committed!r} in the committed file, counts that differ"
    if math.isfinite(fresh) and math.isfinite(committed) and abs(fresh - committed) <= relative * abs(committed):
        return None
    moved = abs(fresh - committed) / abs(committed) if committed else math.inf
    return (f"{name} is {fresh!r} in the fresh sizing and {committed!r} in the committed file, {moved:.2g} "
            f"relative against {relative:g}")


def differences(fresh, committed, relative=RELATIVE):
    """Every difference beyond the tolerance in the sized sections, in the order of SIZED and then of the keys."""
    found = []
    for section in SIZED:
        if section not in fresh or section not in committed:
            where = "fresh sizing" if section not in fresh else "committed file"
            found.append(f"{section} is missing from the {where}")
            continue
        mine = dict(leaves(fresh[section], (section,)))
        theirs = dict(leaves(committed[section], (section,)))
        for path in sorted(mine.keys() | theirs.keys()):
            if path not in mine or path not in theirs:
                where = "fresh sizing" if path not in mine else "committed file"
                found.append(f"{'.'.join(path)} is missing from the {where}")
                continue
            reason = difference(path, mine[path], theirs[path], relative)
            if reason:
                found.append(reason)
    return found


def compared(design):
    """The number of sized values that differences compares."""
    return sum(1 for section in SIZED if section in design for _ in leaves(design[section], (section,)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.budget.reproduce",
                                     description="Hold a fresh sizing to the committed design file: every sized "
                                                 f"value within {RELATIVE:g} relative, counts and names exactly.")
    parser.add_argument("fresh", type=Path, nargs="?", default=sizing.SIZED_FILE)
    parser.add_argument("committed", type=Path, nargs="?", default=sizing.DESIGN_FILE)
    args = parser.parse_args(argv)
    try:
        fresh, committed = sizing.read_design(args.fresh), sizing.read_design(args.committed)
    except (FileNotFoundError, ValueError) as error:
        print(f"reproduce: {error}", file=sys.stderr)
        return ERROR
    found = differences(fresh, committed)
    if found:
        print(f"reproduce: {args.fresh} differs from {args.committed} first at {found[0]}", file=sys.stderr)
        for reason in found[1:]:
            print(f"  and {reason}", file=sys.stderr)
        print(f"reproduce: {len(found)} sized values differ; `make design-file` commits a fresh sizing",
              file=sys.stderr)
        return FAIL
    print(f"{args.fresh} reproduces {args.committed}: {compared(committed)} sized values, each within "
          f"{RELATIVE:g} relative, counts and names exactly")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
