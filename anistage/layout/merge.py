# ---------------------------------------------------------------------------
# merge.py  Extracted netlists with parallel fingers merged
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..measure.extracted import spice_number as _number

HEADER = "* {cell}: Magic's extraction with its parallel fingers merged, written by anistage.layout.merge"
AREAS = ("ad", "as", "pd", "ps")
SIZES = ("w", "l")


class MergeError(RuntimeError):
    pass


def _device(words, number):
    """(key, areas) of one transistor line, source and drain in name order."""
    d, g, s, b, model = words[1:6]
    params = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        try:
            _number(value)
        except ValueError:
            raise MergeError(f"line {number}: {word!r} is not a number parameter") from None
        params[name.lower()] = value
    missing = [name for name in (*SIZES, *AREAS) if name not in params]
    if missing or set(params) - set(SIZES) - set(AREAS):
        raise MergeError(f"line {number}: a transistor needs exactly w, l, ad, as, pd and ps")
    areas = [_number(params[name]) for name in AREAS]
    if s < d:
        d, s = s, d
        areas = [areas[1], areas[0], areas[3], areas[2]]
    return (d, g, s, b, model, params["w"], params["l"]), areas


# ---------------------------------------------------------------------------
# Schematic names
# ---------------------------------------------------------------------------

def _subcircuits(text):
    """{name: (ports, [words of each line])} of a netlist, continued lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], (words[2:], []))
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def schematic_devices(text, cell):
    """{key: [path]} of every transistor of cell in a schematic netlist, flattened as the extraction names
    nets (x1/n becomes x1_n), each path the instance names down to the device (x1, xmn)."""
    subcircuits = _subcircuits(text)
    if cell not in subcircuits:
        raise MergeError(f"the schematic has no subcircuit {cell}")
    found = {}

    def walk(name, nets, path):
        ports, lines = subcircuits[name]
        local = dict(zip(ports, nets))

        def net(word):
            return local.get(word, "_".join([*path, word]))

        for words in lines:
            if words[0][0] not in "Xx":
                continue
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) > 4 and "fet" in plain[4]:
                params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
                d, g, s, b = (net(word) for word in plain[:4])
                d, s = sorted((d, s))
                key = (d, g, s, b, plain[4], _number(params["w"]), _number(params["l"]), int(params.get("m", 1)))
                found.setdefault(key, []).append((*path, words[0].lower()))
            elif plain[-1] in subcircuits:
                walk(plain[-1], [net(word) for word in plain[:-1]], [*path, words[0].lower()])

    walk(cell, subcircuits[cell][0], [])
    return found


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def merge(text, cell, schematic=None):
    """The subcircuit cell of an extracted netlist with every set of fingers that share their four nets, model
    and size made one device of that many, m and mult both, with the mean of their diffusion areas.

    With the schematic's netlist, each device takes the name of the schematic device that it is, so that a
    bench can reach it by its schematic path. End dummies (drain, gate and source on one net) that the schematic
    lacks are kept at the cell's own level as xdummyN.
    """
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

    names = schematic_devices(schematic, cell) if schematic is not None else None
    tree = {}      # path of instances: [(leaf name, nets, rest of the line)]
    for index, ((d, g, s, b, model, w, l), members) in enumerate(groups.items()):
        count = len(members)
        ad, as_, pd, ps = (sum(areas[column] for areas in members) / count for column in range(4))
        path = (f"X{index}",)
        if names is not None:
            matches = names.get((d, g, s, b, model, _number(w), _number(l), count), [])
            if not matches and d == g == s:
                # an end dummy, its drain, gate and source on one net, which the schematic leaves out as
                # lvs drops it; it stays, as its junctions load that net
                path = (f"xdummy{index}",)
            elif len(matches) != 1:
                raise MergeError(f"{count} fingers of {model} {w}/{l} on {d} {g} {s} {b} match "
                                 f"{len(matches)} devices of the schematic, not one")
            else:
                path = matches[0]
        rest = f"{model} w={w} l={l} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} mult={count} m={count}"
        tree.setdefault(path[:-1], []).append((path[-1], (d, g, s, b), rest))
    return "\n".join([HEADER.format(cell=cell), *_wrappers(cell, tree), lines[start], *_body(cell, tree, ()),
                      *others, lines[end], ""])


def _nets(tree, path):
    """The nets that the devices at and below path use, in order of first use."""
    found = []
    for inner, devices in sorted(tree.items()):
        if inner[:len(path)] == path:
            for _, nets, _ in devices:
                for net in nets:
                    if net not in found:
                        found.append(net)
    return found


def _children(tree, path):
    return sorted({inner[:len(path) + 1] for inner in tree if len(inner) > len(path) and inner[:len(path)] == path})


def _body(cell, tree, path):
    """A level's own devices, then one instance of a wrapper for each instance below it."""
    lines = [f"{name} {' '.join(nets)} {rest}" for name, nets, rest in tree.get(path, [])]
    for child in _children(tree, path):
        lines.append(f"{child[-1]} {' '.join(_nets(tree, child))} {_wrapper_name(cell, child)}")
    return lines


def _wrapper_name(cell, path):
    return "__".join([cell, *path])


def _wrappers(cell, tree):
    """A subcircuit for each schematic instance inside the cell, so that each device keeps its schematic path
    (xswfp.xout.xmn) in a bench, deepest first."""
    paths = sorted({inner[:depth] for inner in tree for depth in range(1, len(inner) + 1)}, key=len, reverse=True)
    lines = []
    for path in paths:
        lines += [f".subckt {_wrapper_name(cell, path)} {' '.join(_nets(tree, path))}", *_body(cell, tree, path),
                  ".ends"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.layout.merge")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--schematics", type=Path, required=True, help="folder of the schematic netlists")
    parser.add_argument("netlists", nargs="+", type=Path, help="build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for path in args.netlists:
        cell = path.stem
        try:
            text = merge(path.read_text(), cell, (args.schematics / path.name).read_text())
        except FileNotFoundError as error:
            print(f"merge: {error.filename}: no such netlist", file=sys.stderr)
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
