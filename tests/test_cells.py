# ---------------------------------------------------------------------------
# test_cells.py  Generator parameters outside the kit's range
# ---------------------------------------------------------------------------

import pytest

from anistage import cells
from anistage.layout import tech
from anistage.schematic import spice


def test_short_gate_names_length():
    with pytest.raises(cells.ParameterError, match=r"^L = 0.45 um"):
        cells.Mos("n", 10.0, 0.45, 2)


def test_narrow_finger_names_width():
    with pytest.raises(cells.ParameterError, match=r"^W = 0.8 um over 2 fingers"):
        cells.Mos("p", 0.8, 0.5, 2)


def test_zero_fingers_named():
    with pytest.raises(cells.ParameterError, match=r"^fingers"):
        cells.Mos("n", 10.0, 0.5, 0)


def test_range_edges_accepted():
    limits = tech.device_range("nfet_g5v0d10v5")
    device = cells.Mos("n", limits["w"][0], limits["l"][0], 1)
    assert (device.finger_w, device.l) == (0.42, 0.5)


def test_off_grid_finger_refused():
    with pytest.raises(cells.ParameterError, match=r"off the 5 nm grid"):
        cells.Mos("n", 10.0, 0.5, 3)


def test_unknown_kit_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        cells.Mos("n", 10.0, 0.5, 2, kit="nokit")


def test_missing_kit_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not installed"):
        tech.kit_root("sky130A")


def test_dummies_follow_finger_count():
    even = spice.mos_lines("M1", cells.Mos("n", 4.0, 0.5, 2), "d", "g", "s", "b")
    odd = spice.mos_lines("M1", cells.Mos("n", 3.0, 0.5, 3), "d", "g", "s", "b")
    assert even[1:] == ["XM1D0 s s s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=2"]
    assert [line.split()[1] for line in odd[1:]] == ["s", "d"]
