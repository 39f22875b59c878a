# ---------------------------------------------------------------------------
# test_nodes.py  Half-circuit wiring of the OTA's nodes
# ---------------------------------------------------------------------------

import json

import pytest

from anistage.measure import nodes
from anistage.measure.extracted import ExtractedError

WIDTHS = {"in": 100.0, "nsrc": 50.0, "ncas": 200.0, "pcas": 40.0, "psrc": 60.0, "tail": 150.0}
HALF = {"inp": 30.0, "foldp": 140.0, "outp": 80.0, "topp": 50.0, "sensep": 20.0}     # fF, each node's half circuit


def netlist(extra=""):
    """An extracted OTA whose nodes carry HALF in three pieces a net: to vss, to a bias net, and to the other
    half, which the half circuit counts twice."""
    lines = []
    for number, node in enumerate(nodes.NODES):
        first, second = node.nets
        half = HALF[first]
        # half = (total + total) / 2 + coupling, with total = grounded + bias + coupling
        coupling, bias = half / 5.0, half / 5.0
        grounded = half - 2.0 * coupling - bias
        lines += [f"Cg{number}p {first}__n1 vss {grounded}f", f"Cg{number}n {second} vss {grounded}f",
                  f"Cb{number}p {first} vbias {bias}f", f"Cb{number}n {second}__n7 vbias {bias}f",
                  f"Cx{number} {first} {second} {coupling}f"]
    body = "\n".join(lines)
    return f"""* fdota, extracted by Magic
.subckt fdota inp inn foldp foldn outp outn topp topn sensep sensen vss
{body}
Ccm cmfb vss 20f
{extra}.ends fdota
"""


def design(tmp_path, nodes_ff=None):
    found = {"generator": "anistage.budget.sizing", "currents_ua": {"tail": 400.0, "branch": 200.0},
             "capacitors": {"units": 10}, "switches_um": {"plate": 38.0, "top": 12.0}, "vcmi": 1.65,
             "constraints": {},
             "devices": {group: {"w_um": width, "gm_id_tt": 10.0, "l_um": 1.0} for group, width in WIDTHS.items()},
             "figures": {"tt": {"nodes_ff": nodes_ff or {"cp": 400.0, "c_fold": 4000.0, "c_ota": 900.0,
                                                         "c_top": 300.0, "c_out": 700.0}}}}
    path = tmp_path / "mdac15.json"
    path.write_text(json.dumps(found))
    return path


def write(tmp_path, text):
    path = tmp_path / "fdota.spice"
    path.write_text(text)
    return path


def test_half_circuit_counts_the_coupling_between_halves_twice():
    # by hand: outp 30 + 10 + 5, outn 30 + 10 + 5 (5 to each other): (45 + 45) / 2 + 5 = 50 fF
    pairs = {frozenset(("outp", "vss")): 30e-15, frozenset(("outn", "vss")): 30e-15,
             frozenset(("outp", "vcasn")): 10e-15, frozenset(("outn", "vcasn")): 10e-15,
             frozenset(("outp", "outn")): 5e-15}
    first, second, coupling, half = nodes.half_circuit(pairs, "outp", "outn")
    assert (first, second, coupling) == pytest.approx((45e-15, 45e-15, 5e-15))
    assert half == pytest.approx(50e-15)


def test_unequal_halves_take_their_mean():
    pairs = {frozenset(("foldp", "vss")): 30e-15, frozenset(("foldn", "vss")): 50e-15,
             frozenset(("foldp", "foldn")): 4e-15}
    for first, second in (("foldp", "foldn"), ("foldn", "foldp")):
        assert nodes.half_circuit(pairs, first, second)[3] == pytest.approx(48e-15)


def test_table_gives_each_node_by_width_and_the_budget_beside_it(tmp_path, capsys):
    rows = nodes.table(nodes.read_pairs(write(tmp_path, netlist())), json.loads(design(tmp_path).read_text()))
    fold = next(row for row in rows if row["node"].term == "c_fold")
    assert fold["half"] == pytest.approx(140e-15)
    assert fold["width"] == pytest.approx(350.0)
    assert fold["per_um"] == pytest.approx(0.4e-15)
    assert fold["budget"] == pytest.approx(4000e-15)
    sense = next(row for row in rows if row["node"].term == "c_out")
    assert sense["per_um"] is None
    assert nodes.main([str(write(tmp_path, netlist())), "--design", str(design(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "| folding node | foldp foldn | 112.0, 112.0 | 28.0 | 140.0 | 350.0 | 0.400 | c_fold | 4000.0 |" in out
    assert "| CMFB node | cmfb | 20.0 |" in out


def test_missing_net_garbled_value_and_missing_files_fail(tmp_path, capsys):
    text = "\n".join(line for line in netlist().splitlines() if not (line.startswith("C") and "topn" in line))
    with pytest.raises(ExtractedError, match="no wiring capacitance on topn"):
        nodes.table(nodes.read_pairs(write(tmp_path, text + "\n")), json.loads(design(tmp_path).read_text()))
    assert nodes.main([str(write(tmp_path, netlist(extra="Cq outp vss 4q\n"))), "--design",
                       str(design(tmp_path))]) == 2
    assert nodes.main([str(tmp_path / "none.spice"), "--design", str(design(tmp_path))]) == 2
    assert nodes.main([str(write(tmp_path, netlist())), "--design", str(tmp_path / "none.json")]) == 2
    assert "no design file" in capsys.readouterr().err


def test_extraction_without_a_cmfb_net_fails(tmp_path, capsys):
    text = netlist().replace("Ccm cmfb vss 20f\n", "")
    assert "cmfb" not in text
    assert nodes.main([str(write(tmp_path, text)), "--design", str(design(tmp_path))]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no wiring capacitance on cmfb" in captured.err


def test_design_without_budget_nodes_fails(tmp_path):
    path = design(tmp_path)
    found = json.loads(path.read_text())
    del found["figures"]["tt"]["nodes_ff"]
    path.write_text(json.dumps(found))
    assert nodes.main([str(write(tmp_path, netlist())), "--design", str(path)]) == 2
