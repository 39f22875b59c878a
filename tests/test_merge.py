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


def test_end_dummies_stay_at_the_cell_level():
    dummy = "X4 a a a vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5\n"
    lines = merge.merge(EXTRACTED.replace("Cw0", dummy + "Cw0"), "pair", SCHEMATIC).splitlines()
    kept = [line for line in lines if line.startswith("xdummy")]
    assert len(kept) == 1
    assert kept[0].split()[1:5] == ["a", "a", "a", "vss"]
    assert lines.index(kept[0]) > lines.index(".subckt pair a b en vddd vss")


def test_a_device_with_two_nets_is_no_dummy():
    stray = "X4 a a b vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=3 ps=30 w=9.54 l=0.5\n"
    with pytest.raises(merge.MergeError, match="match 0 devices of the schematic"):
        merge.merge(EXTRACTED.replace("Cw0", stray + "Cw0"), "pair", SCHEMATIC)


def test_scaled_numbers_are_read_by_their_letters():
    text = NETLIST.replace("ad=3 pd=30", "ad=3 pd=1.201k")
    first = devices(merge.merge(text, "tgplate"))[0]
    # pd of the three fingers on a: 10, 10 and 1201
    assert first[10] == "pd=407"
