# ---------------------------------------------------------------------------
# extracted.py  Capacitors and wiring of an extracted array
# ---------------------------------------------------------------------------

import argparse
import collections
import dataclasses
import re
import sys
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUBSTRATE = "untied_substrate"
HALVES = {"p": {"top": "topp", "s": "csp", "f": "cfp"}, "n": {"top": "topn", "s": "csn", "f": "cfn"}}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ExtractedError(RuntimeError):
    pass


@dataclasses.dataclass
class Array:
    """MiM units by (top, bottom) net, each with its (w, l) in um, and wiring capacitance by net pair in F."""

    units: dict
    wiring: dict

    def count(self, top, bottom):
        return len(self.units.get((top, bottom), []))

    def coupling(self, one, other):
        return self.wiring.get(frozenset((one, other)), 0.0)

    def grounded(self, net, quiet):
        """Wiring capacitance of net to every net in quiet, the substrate included."""
        return sum(value for pair, value in self.wiring.items() if net in pair and (set(pair) - {net}) <= quiet)


def spice_number(text):
    """The value of a SPICE number with its scale letters (1.201k is 1201, 2meg is 2e6, 1mil is 25.4e-6), any
    letters after them ignored as SPICE does (1pF is 1e-12); ValueError if none."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    letters = suffix[:3] if suffix[:3] in ("meg", "mil") else suffix[:1]
    if letters not in SCALE:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[letters]


def _number(text, line):
    try:
        return spice_number(text)
    except ValueError:
        raise ExtractedError(f"line {line}: {text!r} is not a value") from None


def read(path, cell="caparray"):
    """The units and wiring of one flat subcircuit as Magic writes it."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no extracted netlist")
    units, wiring = collections.defaultdict(list), collections.defaultdict(float)
    inside = found = False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") and len(words) >= 4 and words[3] == MIM:
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if not {"w", "l"} <= set(sizes):
                raise ExtractedError(f"{path}: line {number}: a MiM unit without w and l")
            units[(words[1], words[2])].append((_number(sizes["w"], number), _number(sizes["l"], number)))
        elif head.startswith("c") and len(words) == 4:
            wiring[frozenset(words[1:3])] += _number(words[3], number)
        elif head.startswith("r") and SUBSTRATE in words[1:3]:
            continue
        else:
            raise ExtractedError(f"{path}: line {number}: not a MiM unit or a wiring capacitor: {line}")
    if not found:
        raise ExtractedError(f"{path}: no subcircuit {cell}")
    if not units:
        raise ExtractedError(f"{path}: {cell} holds no MiM unit")
    return Array(dict(units), dict(wiring))


def capacitors(array, unit):
    """Cs and Cf of each half in F, with their unit counts: units at unit(w, l) each, plus the wiring between their
    own plates. A capacitor without units is refused."""
    found, missing = {}, []
    for half, nets in HALVES.items():
        for plate in ("s", "f"):
            pair = (nets["top"], nets[plate])
            sizes = array.units.get(pair, [])
            if not sizes:
                missing.append(" and ".join(pair))
            found[f"c{plate}_{half}"] = (sum(unit(w, l) for w, l in sizes) + array.coupling(*pair), len(sizes))
    if missing:
        raise ExtractedError(f"no MiM unit between {', '.join(missing)}")
    return found


def parasitics(array):
    """Each summing node's and each bottom plate's wiring to the nets that are still in the hold phase."""
    quiet = {"vss", SUBSTRATE}
    found = {}
    for half, nets in HALVES.items():
        other = HALVES["n" if half == "p" else "p"]
        found[nets["top"]] = array.grounded(nets["top"], quiet | set(other.values()))
        for plate in ("s", "f"):
            others = {net for name, net in nets.items() if name not in ("top", plate)} | set(other.values())
            found[nets[plate]] = array.grounded(nets[plate], quiet | others)
    missing = [net for net, value in found.items() if value <= 0.0]
    if missing:
        raise ExtractedError(f"no wiring capacitance on {', '.join(missing)}")
    return found


def main(argv=None):
    from ..budget.mim import mim

    parser = argparse.ArgumentParser(prog="python -m anistage.measure.extracted")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", default="nom", help="passive corner of the kit's MiM model")
    args = parser.parse_args(argv)
    model = mim(args.corner)
    try:
        array = read(args.netlist)
        found = capacitors(array, lambda w, l: model.density * (w + model.grow) * (l + model.grow))
        wiring = parasitics(array)
    except ExtractedError as error:
        print(error, file=sys.stderr)
        return 2
    for name, (value, count) in found.items():
        print(f"{name}_ff = {value * 1e15:.3f}   ({count} units)")
    for net, value in wiring.items():
        print(f"{net}_wiring_ff = {value * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
