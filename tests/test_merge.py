# ---------------------------------------------------------------------------
# test_merge.py  Parallel fingers of an extraction merged
# ---------------------------------------------------------------------------

import pytest

from anistage.layout import merge

NETLIST = """* tgplate, extracted by Magic
.subckt tgplate a b en vddd vss
X0 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=9.54 l=0.5
X1 b en a vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=20 as=1 ps=10 w=9.54 l=0.5
X2 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=30 as=1 ps=10 w=9.54 l=0.5
X3 a enb b vddd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=9.54 l=0.5
X4 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=4.77 l=0.5
Cw0 a b 8.1e-15
.ends tgplate
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_on_the_same_nets_become_one_device():
    found = devices(merge.merge(NETLIST, "tgplate"))
    assert len(found) == 3
    first = found[0]
    assert first[1:6] == ["a", "en", "b", "vss", "sky130_fd_pr__nfet_g5v0d10v5"]
    # X1 is turned round, so the areas on a are 1, 1 and 3 and those on b 2, 2 and 1
    assert first[6:] == ["w=9.54", "l=0.5", "ad=1.66667", "as=1.66667", "pd=16.6667", "ps=16.6667", "mult=3", "m=3"]


def test_other_sizes_nets_and_lines_are_kept_apart():
    text = merge.merge(NETLIST, "tgplate")
    found = devices(text)
    assert found[1][2] == "enb" and found[1][-1] == "m=1"
    assert found[2][6] == "w=4.77" and found[2][-1] == "m=1"
    assert "Cw0 a b 8.1e-15" in text
    assert text.splitlines()[1] == ".subckt tgplate a b en vddd vss"
    assert text.splitlines()[-1] == ".ends tgplate"


@pytest.mark.parametrize("line, message", [
    ("X9 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 w=9.54 l=0.5", "exactly w, l, ad"),
    ("X9 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=9.54 l=0.5 nf=2", "exactly w, l, ad"),
    ("X9 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=one pd=10 as=1 ps=10 w=9.54 l=0.5", "not a number"),
    ("+ ad=1", "continued line"),
])
def test_garbled_lines_are_refused(line, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(NETLIST.replace("Cw0", f"{line}\nCw0"), "tgplate")


@pytest.mark.parametrize("line", [
    "M9 a en b vss sky130_fd_pr__nfet_g5v0d10v5 w=9.54 l=0.5",
    "X9 a b sky130_fd_pr__res_xhigh_po_0p35 l=10",
    "D9 vss a sky130_fd_pr__diode_pw2nd_11v0 area=1 pj=4",
    "X9 a en b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=9.54 l=0.5",
    "X9 a en b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=9.54 l=0.5",
    "X9 a en b vss nokit_nfet ad=1 pd=10 as=1 ps=10 w=9.54 l=0.5",
    "%% a en b ## vss",
    ".subckt inner a b",
], ids=["m-card", "resistor", "diode", "no-body", "thin-oxide", "other-kit", "garbage", "subckt"])
def test_lines_that_are_neither_transistor_nor_capacitor_are_refused(line):
    with pytest.raises(merge.MergeError, match=r"line 8: (not a transistor|a transistor needs drain, gate)"):
        merge.merge(NETLIST.replace("Cw0", f"{line}\nCw0"), "tgplate")


@pytest.mark.parametrize("line, message", [
    ("Cw9 a b", "a capacitor needs two nodes and a value"),
    ("Cw9 a b 1f 2f", "a capacitor needs two nodes and a value"),
    ("Cw9 a b 1q", "'1q' is not a capacitance"),
    ("X9 a b sky130_fd_pr__cap_mim_m3_1 w=4", "a MiM unit needs two nets, its model, w and l"),
    ("X9 a b c sky130_fd_pr__cap_mim_m3_1 w=4 l=4", "a MiM unit needs two nets, its model, w and l"),
    ("X9 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=four", "the w or l of a MiM unit is not a number"),
])
def test_garbled_capacitors_are_refused(line, message):
    with pytest.raises(merge.MergeError, match=f"line 8: {message}"):
        merge.merge(NETLIST.replace("Cw0", f"{line}\nCw0"), "tgplate")


def test_capacitors_are_kept_as_they_are():
    unit = "X9 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4"
    assert unit in merge.merge(NETLIST.replace("Cw0", f"{unit}\nCw0"), "tgplate").splitlines()


def test_missing_cell_or_end_or_devices_refused():
    with pytest.raises(merge.MergeError, match="no subcircuit ctrl"):
        merge.merge(NETLIST, "ctrl")
    with pytest.raises(merge.MergeError, match="no .ends"):
        merge.merge(NETLIST.replace(".ends tgplate", ""), "tgplate")
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X"))
    with pytest.raises(merge.MergeError, match="holds no transistor"):
        merge.merge(bare, "tgplate")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert merge.main(["--out", str(tmp_path / "out"), "--schematics", str(tmp_path),
                       str(tmp_path / "tgplate.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


SCHEMATIC = """.subckt pair a b en vddd vss
xone a b en vddd vss gate
.ends
.subckt gate a b en vddd vss
XMN a en b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=9.54 nf=1
+ mult=3 m=3
XMP a enb b vddd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=9.54 nf=1 mult=1 m=1
.ends
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair a b en vddd vss
X0 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=9.54 l=0.5
X1 b en a vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=20 as=1 ps=10 w=9.54 l=0.5
X2 a en b vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=30 as=1 ps=10 w=9.54 l=0.5
X3 a xone_enb b vddd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=9.54 l=0.5
Cw0 a xone_enb 1e-15
.ends pair
"""


def test_devices_keep_their_schematic_paths_in_wrappers():
    lines = merge.merge(EXTRACTED, "pair", SCHEMATIC).splitlines()
    assert lines[1] == ".subckt pair__xone a en b vss xone_enb vddd"
    assert [line.split()[0] for line in lines[2:4]] == ["xmn", "xmp"]
    assert lines[2].endswith("mult=3 m=3")
    assert lines[5] == ".subckt pair a b en vddd vss"
    assert lines[6] == "xone a en b vss xone_enb vddd pair__xone"
    assert lines[7] == "Cw0 a xone_enb 1e-15"


@pytest.mark.parametrize("old, new", [("mult=3 m=3", "mult=2 m=2"), ("XMN a en b vss", "XMN a en b vddd")])
def test_a_device_the_schematic_lacks_is_refused(old, new):
    with pytest.raises(merge.MergeError, match="match 0 devices of the schematic"):
        merge.merge(EXTRACTED, "pair", SCHEMATIC.replace(old, new))


@pytest.mark.parametrize("net, body, model", [("a", "vss", "nfet"), ("b", "vddd", "pfet")])
def test_end_dummies_stay_at_the_cell_level(net, body, model):
    dummy = f"X4 {net} {net} {net} {body} sky130_fd_pr__{model}_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5\n"
    lines = merge.merge(EXTRACTED.replace("Cw0", dummy + "Cw0"), "pair", SCHEMATIC).splitlines()
    kept = [line for line in lines if line.startswith("xdummy")]
    assert len(kept) == 1
    assert kept[0].split()[1:6] == [net, net, net, body, f"sky130_fd_pr__{model}_g5v0d10v5"]
    assert lines.index(kept[0]) > lines.index(".subckt pair a b en vddd vss")


# A dummy is a finger of its row: the model, body, width and length of the device beside it, whose drain or
# source it is tied to. Each case differs from the nfet dummy on a in one of them.
@pytest.mark.parametrize("line", [
    "X4 a a a vss sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5",
    "X4 a a a vddd sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5",
    "X4 a a a vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.55 l=0.5",
    "X4 a a a vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=1",
    "X4 en en en vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5",
    "X4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5",
], ids=["model", "body", "width", "length", "gate-net", "other-net"])
def test_a_tied_device_unlike_its_row_is_no_dummy(line):
    with pytest.raises(merge.MergeError, match="are no end dummy"):
        merge.merge(EXTRACTED.replace("Cw0", f"{line}\nCw0"), "pair", SCHEMATIC)


@pytest.mark.parametrize("removed, missing", [(("X3",), "xone.xmp"), (("X0", "X1", "X2"), "xone.xmn")])
def test_a_schematic_device_the_extraction_lacks_is_refused(removed, missing):
    text = "\n".join(line for line in EXTRACTED.splitlines() if line.split()[0] not in removed)
    with pytest.raises(merge.MergeError, match=f"the extraction lacks 1 device\\(s\\) of the schematic: {missing}$"):
        merge.merge(text, "pair", SCHEMATIC)


def test_a_device_with_two_nets_is_no_dummy():
    stray = "X4 a a b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5\n"
    with pytest.raises(merge.MergeError, match="match 0 devices of the schematic"):
        merge.merge(EXTRACTED.replace("Cw0", stray + "Cw0"), "pair", SCHEMATIC)


def test_scaled_numbers_are_read_by_their_letters():
    text = NETLIST.replace("ad=3 pd=30", "ad=3 pd=1.201k")
    first = devices(merge.merge(text, "tgplate"))[0]
    # pd of the three fingers on a: 10, 10 and 1201
    assert first[10] == "pd=407"


@pytest.mark.parametrize("units, status", [(1, "kept"), (0, "0 MiM units"), (2, "2 MiM units")])
def test_mim_units_are_counted_against_the_schematic(units, status):
    schematic = SCHEMATIC.replace("xone a b", "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1\nxone a b")
    unit = "X8 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n"
    text = EXTRACTED.replace("Cw0", unit * units + "Cw0")
    if units == 1:
        assert unit.strip() in merge.merge(text, "pair", schematic).splitlines()
    else:
        with pytest.raises(merge.MergeError, match=f"{status} of 4 x 4 um between a and b, where the schematic has 1"):
            merge.merge(text, "pair", schematic)
