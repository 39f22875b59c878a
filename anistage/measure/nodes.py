# ---------------------------------------------------------------------------
# nodes.py  Wiring of the drawn OTA's signal nodes beside the budget's nodes
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

from ..budget import sizing
from .balance import read_pairs
from .extracted import ExtractedError


@dataclasses.dataclass(frozen=True)
class Node:
    name: str
    nets: tuple         # the net of each half
    groups: tuple       # device groups whose widths sit on the node
    term: str           # the budget's capacitance of the node, as its design file names it


NODES = (
    Node("summing node (OTA input)", ("inp", "inn"), ("in",), "cp"),
    Node("folding node", ("foldp", "foldn"), ("in", "nsrc", "ncas"), "c_fold"),
    Node("OTA output", ("outp", "outn"), ("ncas", "pcas"), "c_ota"),
    Node("pfet cascode source", ("topp", "topn"), ("psrc", "pcas"), "c_top"),
    Node("CMFB sense (stage output)", ("sensep", "sensen"), (), "c_out"),
)


def half_circuit(pairs, first, second):
    """(wiring of first, of second, coupling between them, the half circuit's capacitance) in F. The half circuit
    sees each net's capacitance to every other net, and its coupling to the other half's net twice."""
    totals = [sum(value for pair, value in pairs.items() if net in pair) for net in (first, second)]
    missing = [net for net, total in zip((first, second), totals) if total <= 0.0]
    if missing:
        raise ExtractedError(f"no wiring capacitance on {', '.join(missing)}")
    coupling = pairs.get(frozenset((first, second)), 0.0)
    return totals[0], totals[1], coupling, (totals[0] + totals[1]) / 2.0 + coupling


def wiring(pairs, net):
    """Capacitance in F of net to every other net, refused where there is none."""
    total = sum(value for pair, value in pairs.items() if net in pair)
    if total <= 0.0:
        raise ExtractedError(f"no wiring capacitance on {net}")
    return total


def table(pairs, design):
    """One row of figures a node: the extraction's half circuit, by um of the widths on it, and the budget's
    capacitance of the node at tt, which holds the OTA wiring that its per-um figures give."""
    devices = design["devices"]
    budget = design.get("figures", {}).get("tt", {}).get("nodes_ff")
    if not isinstance(budget, dict):
        raise ValueError("the design file holds no budget node capacitances at tt (figures.tt.nodes_ff)")
    rows = []
    for node in NODES:
        missing = [group for group in node.groups if group not in devices]
        if missing or node.term not in budget:
            raise ValueError(f"the design file lacks {', '.join(missing) or node.term} for the {node.name}")
        width = sum(float(devices[group]["w_um"]) for group in node.groups)
        first, second, coupling, half = half_circuit(pairs, *node.nets)
        rows.append({"node": node, "first": first, "second": second, "coupling": coupling, "half": half,
                     "width": width, "per_um": half / width if width else None,
                     "budget": float(budget[node.term]) * 1e-15})
    return rows


def markdown(rows, cmfb=None):
    lines = ["| Node | Nets | Wiring, each net (fF) | Between the halves (fF) | Half circuit (fF) | Width on it (um) "
             "| Half circuit by width (fF/um) | Budget term | Budget's node at tt, its OTA wiring by width included (fF) |",
             "|---|---|---:|---:|---:|---:|---:|---|---:|"]
    for row in rows:
        node = row["node"]
        width, per_um = ("", "") if row["per_um"] is None else (f"{row['width']:.1f}", f"{row['per_um'] * 1e15:.3f}")
        lines.append(f"| {node.name} | {' '.join(node.nets)} | {row['first'] * 1e15:.1f}, {row['second'] * 1e15:.1f} "
                     f"| {row['coupling'] * 1e15:.1f} | {row['half'] * 1e15:.1f} | {width} | {per_um} "
                     f"| {node.term} | {row['budget'] * 1e15:.1f} |")
    if cmfb is not None:
        lines.append(f"| CMFB node | cmfb | {cmfb * 1e15:.1f} | | | | | none | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.measure.nodes")
    parser.add_argument("netlist", type=Path, help="extracted netlist of fdota")
    parser.add_argument("--design", type=Path, default=sizing.DESIGN_FILE)
    args = parser.parse_args(argv)
    try:
        pairs = read_pairs(args.netlist)
        rows = table(pairs, sizing.read_design(args.design))
        cmfb = wiring(pairs, "cmfb")
    except (ExtractedError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"nodes: {error}", file=sys.stderr)
        return 2
    print(markdown(rows, cmfb))
    return 0


if __name__ == "__main__":
    sys.exit(main())
