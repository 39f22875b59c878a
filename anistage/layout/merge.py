# ---------------------------------------------------------------------------
# merge.py  Extracted netlists with parallel fingers merged
# ---------------------------------------------------------------------------

import argparse
import collections
import re
import sys
from pathlib import Path

from .. import cells
from ..measure.extracted import MIM, spice_number as _number

HEADER = "* {cell}: Magic's extraction with its parallel fingers merged, written by anistage.layout.merge"
AREAS = ("ad", "as", "pd", "ps")
SIZES = ("w", "l")
TRANSISTORS = {f"sky130_fd_pr__{device}" for device in cells.DEVICES.values()}
QUOTED = re.compile(r"'[^']*'")


class MergeError(RuntimeError):
    pass


def _split(words):
    """(name, the words before the first parameter, {parameter: value}) of an instance line."""
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    params = {}
    for word in words[first:]:
        name, _, value = word.partition("=")
        params[name.lower()] = value
    return words[0], words[1:first], params


def _device(words, number):
    """(key, areas) of one transistor line, source and drain in name order."""
    _, plain, params = _split(words)
    if len(plain) != 5:
        raise MergeError(f"line {number}: a transistor needs drain, gate, source and body nets and a model")
    d, g, s, b, model = plain
    for word in words[6:]:
        try:
            _number(word.partition("=")[2])
        except ValueError:
            raise MergeError(f"line {number}: {word!r} is not a number parameter") from None
    if set(params) != {*SIZES, *AREAS} or len(words) != 6 + len(params):
        raise MergeError(f"line {number}: a transistor needs exactly w, l, ad, as, pd and ps")
    areas = [_number(params[name]) for name in AREAS]
    if s < d:
        d, s = s, d
        areas = [areas[1], areas[0], areas[3], areas[2]]
    return (d, g, s, b, model, params["w"], params["l"]), areas


def _capacitor(words, number):
    """The (top, bottom, w, l) of a MiM unit line, or None for a wiring capacitor line, each checked."""
    if words[0][0] in "Cc":
        if len(words) != 4:
            raise MergeError(f"line {number}: a capacitor needs two nodes and a value")
        try:
            _number(words[3])
        except ValueError:
            raise MergeError(f"line {number}: {words[3]!r} is not a capacitance") from None
        return None
    _, plain, params = _split(words)
    if len(plain) != 3 or set(params) != set(SIZES):
        raise MergeError(f"line {number}: a MiM unit needs two nets, its model, w and l")
    try:
        w, l = (_number(params[name]) for name in SIZES)
    except ValueError:
        raise MergeError(f"line {number}: the w or l of a MiM unit is not a number") from None
    return plain[0], plain[1], w, l


def _kind(words):
    """The kind of one line inside the cell: transistor, capacitor or None."""
    if words[0][0] in "Cc":
        return "capacitor"
    if words[0][0] in "Xx":
        _, plain, _ = _split(words)
        model = plain[-1] if plain else None
        if model in TRANSISTORS:
            return "transistor"
        if model == MIM:
            return "capacitor"
    return None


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
        # xschem writes expressions such as ad='W/nf * 0.29' in quotes, spaces and all
        words = QUOTED.sub("''", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], (words[2:], []))
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def _leaves(text, cell):
    """(path, nets, model, {parameter: value}) of every leaf instance of cell in a schematic netlist, flattened
    as the extraction names nets (x1/n becomes x1_n), each path the instance names down to the leaf (x1, xmn)."""
    subcircuits = _subcircuits(text)
    if cell not in subcircuits:
        raise MergeError(f"the schematic has no subcircuit {cell}")
    found = []

    def walk(name, nets, path):
        ports, lines = subcircuits[name]
        local = dict(zip(ports, nets))

        def net(word):
            return local.get(word, "_".join([*path, word]))

        for words in lines:
            if words[0][0] not in "Xx":
                continue
            instance, plain, params = _split(words)
            if not plain:
                continue
            if plain[-1] in subcircuits:
                walk(plain[-1], [net(word) for word in plain[:-1]], [*path, instance.lower()])
            else:
                found.append(((*path, instance.lower()), [net(word) for word in plain[:-1]], plain[-1], params))

    walk(cell, subcircuits[cell][0], [])
    return found


def schematic_devices(text, cell):
    """{key: [path]} of every transistor of cell in a schematic netlist."""
    found = {}
    for path, nets, model, params in _leaves(text, cell):
        if model in TRANSISTORS and len(nets) == 4:
            d, g, s, b = nets
            d, s = sorted((d, s))
            key = (d, g, s, b, model, _number(params["w"]), _number(params["l"]), int(params.get("m", 1)))
            found.setdefault(key, []).append(path)
    return found


def schematic_capacitors(text, cell):
    """Count of the MiM units of cell in a schematic netlist, by (top, bottom, w, l)."""
    found = collections.Counter()
    for _, nets, model, params in _leaves(text, cell):
        if model == MIM and len(nets) == 2:
            found[(*nets, _number(params["w"]), _number(params["l"]))] += int(params.get("m", 1))
    return found


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def merge(text, cell, schematic=None):
    """The subcircuit cell of an extracted netlist with every set of fingers that share their four nets, model
    and size made one device of that many, m and mult both, with the mean of their diffusion areas.

    With the schematic's netlist, each device takes the name of the schematic device that it is, so that a
    bench can reach it by its schematic path, and end dummies are kept at the cell's own level as xdummyN. A
    device or MiM unit of the schematic that the extraction lacks, and a line that is neither a transistor of the
    kit's thick-oxide models nor a capacitor, are refused.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise MergeError(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MergeError(f"subcircuit {cell} has no .ends")

    groups, others, units = {}, [], collections.Counter()
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise MergeError(f"line {number + 1}: a continued line")
        kind = _kind(words)
        if kind == "transistor":
            key, areas = _device(words, number + 1)
            groups.setdefault(key, []).append(areas)
        elif kind == "capacitor":
            unit = _capacitor(words, number + 1)
            if unit is not None:
                units[unit] += 1
            others.append(lines[number])
        else:
            raise MergeError(f"line {number + 1}: not a transistor of the kit's thick-oxide models or a capacitor: "
                             f"{lines[number].strip()}")
    if not groups:
        raise MergeError(f"subcircuit {cell} holds no transistor")

    paths = {index: (f"X{index}",) for index in range(len(groups))}
    if schematic is not None:
        paths = _named(groups, schematic_devices(schematic, cell))
        _compare_units(units, schematic_capacitors(schematic, cell))

    tree = {}      # path of instances: [(leaf name, nets, rest of the line)]
    for index, ((d, g, s, b, model, w, l), members) in enumerate(groups.items()):
        count = len(members)
        ad, as_, pd, ps = (sum(areas[column] for areas in members) / count for column in range(4))
        path = paths[index]
        rest = f"{model} w={w} l={l} ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} mult={count} m={count}"
        tree.setdefault(path[:-1], []).append((path[-1], (d, g, s, b), rest))
    return "\n".join([HEADER.format(cell=cell), *_wrappers(cell, tree), lines[start], *_body(cell, tree, ()),
                      *others, lines[end], ""])


def _named(groups, names):
    """The schematic path of each group by its index, xdummyN for an end dummy.

    An end dummy has drain, gate and source on one net and the model, body and finger size of a device beside
    it in its row, whose drain or source it is tied to. The schematic leaves dummies out, as lvs drops them, and
    they stay, as their junctions load that net.
    """
    paths, dummies = {}, []
    for index, ((d, g, s, b, model, w, l), members) in enumerate(groups.items()):
        matches = names.get((d, g, s, b, model, _number(w), _number(l), len(members)), [])
        if not matches and d == g == s:
            dummies.append(index)
        elif len(matches) != 1:
            raise MergeError(f"{len(members)} fingers of {model} {w}/{l} on {d} {g} {s} {b} match "
                             f"{len(matches)} devices of the schematic, not one")
        else:
            paths[index] = matches[0]

    keys = list(groups)
    rows = {(model, b, _number(w), _number(l), net) for index, (d, g, s, b, model, w, l) in enumerate(keys)
            if index in paths for net in (d, s)}
    for index in dummies:
        d, g, s, b, model, w, l = keys[index]
        if (model, b, _number(w), _number(l), d) not in rows:
            raise MergeError(f"{len(groups[keys[index]])} fingers of {model} {w}/{l} with drain, gate and source "
                             f"on {d} and body {b} are no end dummy, as no device of that model, body and size "
                             f"has {d} on its drain or source, and match no device of the schematic")
        paths[index] = (f"xdummy{index}",)

    missing = sorted(".".join(path) for path in {path for found in names.values() for path in found}
                     - set(paths.values()))
    if missing:
        raise MergeError(f"the extraction lacks {len(missing)} device(s) of the schematic: {', '.join(missing)}")
    return paths


def _compare_units(units, schematic):
    """Refuse MiM units whose count by nets and size differs from the schematic's."""
    for top, bottom, w, l in sorted(set(units) | set(schematic)):
        found, wanted = units[(top, bottom, w, l)], schematic[(top, bottom, w, l)]
        if found != wanted:
            raise MergeError(f"{found} MiM units of {w:g} x {l:g} um between {top} and {bottom}, where the "
                             f"schematic has {wanted}")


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
    paths = sorted({inner[:depth] for inner in tree for depth in range(1, len(inner) + 1)},
                   key=lambda path: (-len(path), path))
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
