# ---------------------------------------------------------------------------
# test_balance.py  Paired wiring capacitance of an extracted OTA
# ---------------------------------------------------------------------------

import pytest

from anistage.measure import balance
from anistage.measure.extracted import ExtractedError


NETS = ("outp", "outn", "foldp", "foldn", "inp", "inn")
PAIRS = [("outp", "outn"), ("foldp", "foldn"), ("inp", "inn")]


def netlist(extra="", **wiring):
    """An extracted OTA whose paired nets carry the given wiring in fF, 100 fF where none is given."""
    values = {net: 100.0 for net in NETS} | wiring
    return f"""* fdota, extracted by Magic
.subckt fdota inp inn outp outn vss
Rw0 outp outp__n1 12.5
Cw0 outp__n1 vss {values['outp']}f
Cw1 outn__n4 vss {values['outn'] / 2}f
Cw2 outn vss__label3 {values['outn'] / 2}f
Cw3 foldp__a_1_2n3 vss {values['foldp']}f
Cw4 foldn__a_5_6n7 vss {values['foldn']}f
Cw5 inp inn 10f
Cw6 inp__n2 inp__n9 3f
Cw7 inp vss {values['inp'] - 10}f
Cw8 inn__n3 vss {values['inn'] - 10}f
{extra}.ends fdota
"""


def write(tmp_path, text):
    path = tmp_path / "fdota.spice"
    path.write_text(text)
    return path


def verdicts(output):
    """(verdict, first net, second net, percent) of each line of the command's output."""
    return [(words[0], words[1], words[4], float(words[7])) for words in map(str.split, output.splitlines())
            if words[2] != "to"]


def test_wiring_sums_every_node_of_a_net(tmp_path):
    wiring = balance.read(write(tmp_path, netlist(outn=80.0)))
    assert wiring["outn"] == pytest.approx(80e-15)
    assert wiring["vss"] == pytest.approx(560e-15)
    # a capacitor inside one net is not wiring to another
    assert wiring["inp"] == pytest.approx(100e-15)


def test_equal_pairs_pass(tmp_path, capsys):
    assert balance.main([str(write(tmp_path, netlist()))]) == 0
    output = capsys.readouterr().out
    assert [line[:3] for line in verdicts(output)] == [("pass", *pair) for pair in PAIRS]
    couplings = [line for line in output.splitlines() if " to " in line]
    assert len(couplings) == len(balance.COUPLED) and all(line.startswith("pass") for line in couplings)


@pytest.mark.parametrize("pair", PAIRS, ids=[first for first, _ in PAIRS])
@pytest.mark.parametrize("order", ["greater", "smaller"])
def test_each_pair_just_past_the_limit_fails_either_way(tmp_path, capsys, pair, order):
    first, second = pair
    wide = first if order == "greater" else second
    path = write(tmp_path, netlist(**{wide: 102.1}))
    assert abs(balance.mismatch(balance.read(path), first, second)) > balance.LIMIT
    assert balance.main([str(path)]) == 1
    found = verdicts(capsys.readouterr().out)
    assert [line[:3] for line in found] == [("FAIL" if other == pair else "pass", *other) for other in PAIRS]
    percent = next(line[3] for line in found if line[0] == "FAIL")
    assert percent == pytest.approx(2.08 if order == "greater" else -2.08)


@pytest.mark.parametrize("pair", PAIRS, ids=[first for first, _ in PAIRS])
@pytest.mark.parametrize("order", ["greater", "smaller"])
def test_each_pair_just_inside_the_limit_passes(tmp_path, capsys, pair, order):
    wide = pair[0] if order == "greater" else pair[1]
    assert balance.main([str(write(tmp_path, netlist(**{wide: 102.0})))]) == 0
    assert all(line[0] == "pass" for line in verdicts(capsys.readouterr().out))


def test_a_net_compared_with_itself_is_refused():
    with pytest.raises(ExtractedError, match="foldp is compared with itself"):
        balance.mismatch({"foldp": 1.0, "foldn": 2.0}, "foldp", "foldp")


def test_another_subcircuit_after_the_cell_is_passed_over(tmp_path):
    other = ".subckt other a b\nCw0 a b 1f\n.ends other\n"
    path = write(tmp_path, other + netlist() + other)
    assert balance.read(path)["outp"] == pytest.approx(100e-15)
    assert balance.main([str(path)]) == 0


def test_sign_follows_the_order():
    wiring = {"outp": 3.0, "outn": 1.0}
    assert balance.mismatch(wiring, "outp", "outn") == pytest.approx(100.0)
    assert balance.mismatch(wiring, "outn", "outp") == pytest.approx(-100.0)


def test_net_without_wiring_refused(tmp_path):
    text = netlist().replace("Cw3 foldp__a_1_2n3 vss 100.0f\n", "")
    assert "foldp" not in text
    with pytest.raises(ExtractedError, match="no wiring capacitance on foldp"):
        balance.mismatch(balance.read(write(tmp_path, text)), "foldp", "foldn")
    assert balance.main([str(tmp_path / "fdota.spice")]) == 2


def test_garbled_value_refused(tmp_path):
    path = write(tmp_path, netlist(extra="Cw9 outp vss 4q\n"))
    with pytest.raises(ExtractedError, match="line 13: '4q' is not a value"):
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


# ---------------------------------------------------------------------------
# The stage
# ---------------------------------------------------------------------------

STAGE_NETS = ("voutp", "voutn", "xp", "xn", "csp", "csn", "cfp", "cfn")


def stage_netlist(extra="", **wiring):
    """An extracted stage whose paired nets carry the given wiring in fF, 100 fF where none is given."""
    values = {net: 100.0 for net in STAGE_NETS} | wiring
    lines = "".join(f"Cw{index} {net} vss {values[net]}f\n" for index, net in enumerate(STAGE_NETS))
    return f"* mdac15, extracted by Magic\n.subckt mdac15 vinp vinn voutp voutn vss\n{lines}{extra}.ends mdac15\n"


def test_stage_pairs_pass_when_equal(tmp_path, capsys):
    path = write(tmp_path, stage_netlist())
    assert balance.main([str(path), "--cell", "mdac15"]) == 0
    assert [line[:3] for line in verdicts(capsys.readouterr().out)] == [("pass", *pair)
                                                                         for pair in balance.STAGE_PAIRS]


@pytest.mark.parametrize("pair", balance.STAGE_PAIRS, ids=lambda pair: pair[0])
@pytest.mark.parametrize("order", [0, 1], ids=["first higher", "second higher"])
def test_each_stage_pair_just_past_the_limit_fails(tmp_path, capsys, pair, order):
    path = write(tmp_path, stage_netlist(**{pair[order]: 102.1}))
    assert balance.main([str(path), "--cell", "mdac15"]) == 1
    failed = [line for line in verdicts(capsys.readouterr().out) if line[0] == "FAIL"]
    assert [line[1:3] for line in failed] == [pair]


@pytest.mark.parametrize("first, second", balance.STAGE_COUPLED)
def test_stage_coupling_just_past_the_limit_fails(tmp_path, capsys, first, second):
    extra = "Cw20 xp vss 400f\nCw21 xn vss 400f\nCw22 voutp vss 400f\nCw23 voutn vss 400f\n"
    path = write(tmp_path, stage_netlist(extra=extra + f"Cw24 {second} {first}__n2 0.71f\n"))
    assert balance.main([str(path), "--cell", "mdac15"]) == 1
    failed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL")]
    assert len(failed) == 1 and f"{first:6s} to {second}" in failed[0]


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(SystemExit):
        balance.main([str(write(tmp_path, stage_netlist())), "--cell", "nocell"])
