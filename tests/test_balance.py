# ---------------------------------------------------------------------------
# test_balance.py  Paired wiring capacitance of an extracted OTA
# ---------------------------------------------------------------------------

import pytest

from anistage.measure import balance
from anistage.measure.extracted import ExtractedError


def netlist(outp=100.0, outn=100.0, extra=""):
    """An extracted OTA whose paired nets carry the given wiring in fF, the rest equal."""
    return f"""* fdota, extracted by Magic
.subckt fdota inp inn outp outn vss
Rw0 outp outp__n1 12.5
Cw0 outp__n1 vss {outp}f
Cw1 outn__n4 vss {outn / 2}f
Cw2 outn vss__label3 {outn / 2}f
Cw3 foldp__a_1_2n3 vss 50f
Cw4 foldn__a_5_6n7 vss 50f
Cw5 inp inn 10f
Cw6 inp__n2 inp__n9 3f
{extra}.ends fdota
"""


def write(tmp_path, text):
    path = tmp_path / "fdota.spice"
    path.write_text(text)
    return path


def test_wiring_sums_every_node_of_a_net(tmp_path):
    wiring = balance.read(write(tmp_path, netlist(100.0, 80.0)))
    assert wiring["outn"] == pytest.approx(80e-15)
    assert wiring["vss"] == pytest.approx(280e-15)
    # a capacitor inside one net is not wiring to another
    assert wiring["inp"] == pytest.approx(10e-15)


def test_equal_pairs_pass(tmp_path, capsys):
    assert balance.main([str(write(tmp_path, netlist()))]) == 0
    assert capsys.readouterr().out.count("pass") == 3 + len(balance.COUPLED)


@pytest.mark.parametrize("outp, outn", [(102.1, 100.0), (100.0, 102.1)], ids=["greater", "smaller"])
def test_mismatch_just_past_the_limit_fails_either_way(tmp_path, outp, outn):
    path = write(tmp_path, netlist(outp, outn))
    assert abs(balance.mismatch(balance.read(path), "outp", "outn")) > balance.LIMIT
    assert balance.main([str(path)]) == 1


def test_mismatch_just_inside_the_limit_passes(tmp_path):
    assert balance.main([str(write(tmp_path, netlist(102.0, 100.0)))]) == 0


def test_sign_follows_the_order():
    wiring = {"outp": 3.0, "outn": 1.0}
    assert balance.mismatch(wiring, "outp", "outn") == pytest.approx(100.0)
    assert balance.mismatch(wiring, "outn", "outp") == pytest.approx(-100.0)


def test_net_without_wiring_refused(tmp_path):
    text = netlist().replace("Cw3 foldp__a_1_2n3 vss 50f\n", "")
    with pytest.raises(ExtractedError, match="no wiring capacitance on foldp"):
        balance.mismatch(balance.read(write(tmp_path, text)), "foldp", "foldn")
    assert balance.main([str(tmp_path / "fdota.spice")]) == 2


def test_garbled_value_refused(tmp_path):
    path = write(tmp_path, netlist(extra="Cw9 outp vss 4q\n"))
    with pytest.raises(ExtractedError, match="line 11: '4q' is not a value"):
        balance.read(path)
    assert balance.main([str(path)]) == 2


def test_capacitor_with_three_nodes_refused(tmp_path):
    with pytest.raises(ExtractedError, match="needs two nodes and a value"):
        balance.read(write(tmp_path, netlist(extra="Cw9 outp vss inp 4f\n")))


def test_missing_netlist_and_cell_refused(tmp_path):
    assert balance.main([str(tmp_path / "none.spice")]) == 2
    with pytest.raises(ExtractedError, match="no subcircuit fdota"):
        balance.read(write(tmp_path, netlist().replace("fdota", "other")))


# ---------------------------------------------------------------------------
# Input to output coupling
# ---------------------------------------------------------------------------

# inputs heavy enough that a coupling leaves their balance alone
INPUTS = "Cw7 inp vss 500f\nCw8 inn vss 500f\n"

@pytest.mark.parametrize("first, second", balance.COUPLED)
@pytest.mark.parametrize("order", ["input first", "output first"])
def test_coupling_just_past_the_limit_fails(tmp_path, capsys, first, second, order):
    nodes = f"{first}__n5 {second}" if order == "input first" else f"{second} {first}__n5"
    path = write(tmp_path, netlist(extra=INPUTS + f"Cw9 {nodes} 0.71f\n"))
    assert balance.main([str(path)]) == 1
    failed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL")]
    assert len(failed) == 1 and f"{first:6s} to {second}" in failed[0] and "0.710 fF" in failed[0]


def test_coupling_at_the_limit_passes(tmp_path):
    extra = "".join(f"Cw{9 + index} {first} {second} 0.7f\n" for index, (first, second) in enumerate(balance.COUPLED))
    assert balance.main([str(write(tmp_path, netlist(extra=INPUTS + extra)))]) == 0


def test_coupling_adds_every_node_of_both_nets(tmp_path):
    path = write(tmp_path, netlist(extra=INPUTS + "Cw9 inp__n1 outp 0.4f\nCw10 outp__n3 inp__n8 0.4f\n"))
    assert balance.coupling(balance.read_pairs(path), "outp", "inp") == pytest.approx(0.8e-15)
    assert balance.main([str(path)]) == 1


def test_coupling_limit_follows_the_option(tmp_path):
    path = write(tmp_path, netlist(extra=INPUTS + "Cw9 inp outp 0.71f\n"))
    assert balance.main([str(path), "--coupling", "0.75"]) == 0
