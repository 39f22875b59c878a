# ---------------------------------------------------------------------------
# merge.py  Extracted netlists with parallel fingers merged
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

HEADER = "* {cell}: Magic's extraction with its parallel fingers merged, written by anistage.layout.merge"
AREAS = ("ad", "as", "pd", "ps")
SIZES = ("w", "l")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class MergeError(RuntimeError):
    pass


def _device(words, number):
    """(key, areas) of one transistor line, source and drain in name order."""
    d, g, s, b, model = words[1:6]
    params = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value or not NUMBER.match(value):
            raise MergeError(f"line {number}: {word!r} is not a number parameter")
        params[name.lower()] = value
    missing = [name for name in (*SIZES, *AREAS) if name not in params]
    if missing or set(params) - set(SIZES) - set(AREAS):
        raise MergeError(f"line {number}: a transistor needs exactly w, l, ad, as, pd and ps")
    areas = [float(params[name]) for name in AREAS]
    if s < d:
        d, s = s, d
        areas = [areas[1], areas[0], areas[3], areas[2]]
    return (d, g, s, b, model, params["w"], params["l"]), areas


def merge(text, cell):
    """The subcircuit cell of an extracted netlist with every set of fingers that share their four nets, model
    and size made one device of that many, m and mult both, with the mean of their diffusion areas."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise MergeError(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MergeError(f"subcircuit {cell} has no .ends")

    groups, others = {}, []
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise MergeError(f"line {number + 1}: a continued line")
        if words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            key, areas = _device(words, number + 1)
            groups.setdefault(key, []).append(areas)
        else:
            others.append(lines[number])
    if not groups:
        raise MergeError(f"subcircuit {cell} holds no transistor")

    merged = []
    for index, ((d, g, s, b, model, w, l), members) in enumerate(groups.items()):
        count = len(members)
        ad, as_, pd, ps = (sum(areas[column] for areas in members) / count for column in range(4))
        merged.append(f"X{index} {d} {g} {s} {b} {model} w={w} l={l} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} "
                      f"ps={ps:.6g} mult={count} m={count}")
    return "\n".join([HEADER.format(cell=cell), lines[start], *merged, *others, lines[end], ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.layout.merge")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("netlists", nargs="+", type=Path, help="build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for path in args.netlists:
        cell = path.stem
        try:
            text = merge(path.read_text(), cell)
        except FileNotFoundError:
            print(f"merge: {path}: no such netlist", file=sys.stderr)
            return 1
        except MergeError as error:
            print(f"merge: {path}: {error}", file=sys.stderr)
            return 1
        written = args.out / path.name
        written.write_text(text)
        print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
