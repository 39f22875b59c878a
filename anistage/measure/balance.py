# ---------------------------------------------------------------------------
# balance.py  Wiring capacitance of paired nets, extracted
# ---------------------------------------------------------------------------

import argparse
import collections
import sys
from pathlib import Path

from .extracted import ExtractedError, _number

PAIRS    = (("outp", "outn"), ("foldp", "foldn"), ("inp", "inn"))
LIMIT    = 2.0        # percent of the pair's mean
COUPLED  = (("inp", "outp"), ("inn", "outn"), ("inp", "outn"), ("inn", "outp"))
COUPLING = 0.7e-15    # F, 0.1 % of Cf

# the stage's outputs, summing nodes and bottom plates, and its summing nodes to its outputs
STAGE_PAIRS   = (("voutp", "voutn"), ("xp", "xn"), ("csp", "csn"), ("cfp", "cfn"))
STAGE_COUPLED = (("xp", "voutp"), ("xn", "voutn"), ("xp", "voutn"), ("xn", "voutp"))
CELLS = {"fdota": (PAIRS, COUPLED), "mdac15": (STAGE_PAIRS, STAGE_COUPLED)}


def net_of(node):
    """The net of a node of Magic's resistance network, which it names NET__NODE."""
    return node.split("__", 1)[0]


def read_pairs(path, cell="fdota"):
    """Capacitance in F between every pair of nets of one subcircuit, by frozenset of the two nets."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no extracted netlist")
    pairs = collections.defaultdict(float)
    inside = found = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) != 4:
            raise ExtractedError(f"{path}: line {number}: a capacitor needs two nodes and a value: {raw.strip()}")
        one, other = net_of(words[1]), net_of(words[2])
        value = _number(words[3], number)
        if one != other:
            pairs[frozenset((one, other))] += value
    if not found:
        raise ExtractedError(f"{path}: no subcircuit {cell}")
    if not pairs:
        raise ExtractedError(f"{path}: {cell} holds no wiring capacitor")
    return dict(pairs)


def wiring_of(pairs):
    """Wiring capacitance in F of every net: the sum of its capacitors to other nets."""
    wiring = collections.defaultdict(float)
    for pair, value in pairs.items():
        for net in pair:
            wiring[net] += value
    return dict(wiring)


def read(path, cell="fdota"):
    return wiring_of(read_pairs(path, cell))


def coupling(pairs, first, second):
    """Capacitance in F between two nets, zero where the extraction holds none."""
    return pairs.get(frozenset((first, second)), 0.0)


def mismatch(wiring, first, second):
    """(first - second) over their mean, in percent."""
    if first == second:
        raise ExtractedError(f"{first} is compared with itself")
    missing = [net for net in (first, second) if wiring.get(net, 0.0) <= 0.0]
    if missing:
        raise ExtractedError(f"no wiring capacitance on {', '.join(missing)}")
    one, other = wiring[first], wiring[second]
    return 200.0 * (one - other) / (one + other)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.measure.balance")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default="fdota", choices=sorted(CELLS))
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest mismatch of a pair, percent")
    parser.add_argument("--coupling", type=float, default=COUPLING * 1e15,
                        help="largest capacitance from an input to an output, fF")
    args = parser.parse_args(argv)
    try:
        paired, coupled = CELLS[args.cell]
        pairs = read_pairs(args.netlist, args.cell)
        wiring = wiring_of(pairs)
        found = [(first, second, mismatch(wiring, first, second)) for first, second in paired]
    except ExtractedError as error:
        print(error, file=sys.stderr)
        return 2
    status = 0
    for first, second, percent in found:
        verdict = "pass" if abs(percent) <= args.limit else "FAIL"
        status = status if verdict == "pass" else 1
        print(f"{verdict}  {first:6s} {wiring[first] * 1e15:9.2f} fF  {second:6s} {wiring[second] * 1e15:9.2f} fF"
              f"  {percent:+6.2f} %")

    # input to output, a parasitic feedback capacitor beside Cf
    for first, second in coupled:
        value = coupling(pairs, first, second) * 1e15
        verdict = "pass" if value <= args.coupling else "FAIL"
        status = status if verdict == "pass" else 1
        print(f"{verdict}  {first:6s} to {second:6s} {value:9.3f} fF  (at most {args.coupling:.3f} fF)")
    return status


if __name__ == "__main__":
    sys.exit(main())
