# ---------------------------------------------------------------------------
# test_switches.py  Switch cells of the stage, schematic against layout
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from anistage import cells
from anistage.checks import guard_ring
from anistage.layout import build, lef, tech, tgate
from anistage.schematic import circuits, spice

DESIGN = Path(__file__).with_name("cases") / "mdac15.json"
GATES  = ("tgplate", "tgtop", "tgcm")


@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--gds", str(folder), "--design", str(DESIGN), *GATES, "platesw"]) == 0
    return folder


def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


# ---------------------------------------------------------------------------
# One parameter set for schematic and layout
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", GATES)
def test_schematic_has_the_layout_devices(design, name):
    gate = cells.switches(design)[name]
    schematic = {instance.name: instance.params for instance in circuits.cells_of(design)[name].instances}
    for instance, device in (("MN", gate.n), ("MP", gate.p), ("MDN", gate.driver.n), ("MDP", gate.driver.p)):
        params = schematic[instance]
        assert (params["W"], params["L"], params["mult"]) == (round(device.finger_w, 3), device.l, device.fingers)


def test_switch_widths_come_from_the_design(design):
    found = cells.switches(design)
    assert found["tgplate"].n.w == pytest.approx(design["switches_um"]["plate"], abs=0.01)
    assert found["tgtop"].p.w == pytest.approx(design["switches_um"]["top"], abs=0.01)
    assert (found["tgcm"].n.w, found["tgcm"].n.l) == (design["cmfb"]["switch_w_um"], design["cmfb"]["switch_l_um"])
    assert found["platesw"].gate == found["tgplate"]


@pytest.mark.parametrize("width, driver", [(15.0, 1.0), (17.6, 1.1)], ids=["least", "scaled"])
def test_driver_is_the_greater_of_least_and_scaled(width, driver):
    gate = cells.switch(width)
    assert (gate.driver.n.w, gate.driver.p.w) == (driver, 2 * driver)


# ---------------------------------------------------------------------------
# Kit range
# ---------------------------------------------------------------------------

def test_width_just_under_the_kit_range_refused():
    with pytest.raises(cells.ParameterError, match=r"^W = 0.41 um over 1 fingers"):
        cells.switch(0.41)


def test_length_just_over_the_kit_range_refused():
    high = tech.device_range("nfet_g5v0d10v5")["l"][1]
    with pytest.raises(cells.ParameterError, match=rf"^L = {high + 0.05:g} um"):
        cells.switch(1.0, high + 0.05)


def test_range_edges_accepted():
    limits = tech.device_range("nfet_g5v0d10v5")
    gate = cells.switch(limits["w"][0], limits["l"][1])
    assert (gate.n.w, gate.n.l) == (limits["w"][0], limits["l"][1])


# ---------------------------------------------------------------------------
# Plate switch set
# ---------------------------------------------------------------------------

def test_platesw_throws_in_schematic_order(design):
    switch = cells.switches(design)["platesw"]
    netlisted = [port for port, _ in circuits.PLATESW_PORTS]
    assert list(spice.swapsw_ports(switch)) == netlisted
    assert netlisted[1:6] == ["vin", "out", "vrefp", "vrefn", "vcm"]


def test_platesw_labels_each_throw_over_its_own_gate(drawn):
    layout, cell = top_cell(drawn / "platesw.gds")
    pins = lef.pins(cell)
    assert set(pins) == {port for port, _ in circuits.PLATESW_PORTS}
    centres = [pins[throw][0][1].center().x for throw in circuits.THROWS]
    assert centres == sorted(centres)


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", GATES + ("platesw",))
def test_drawn_cell_is_ringed_and_labelled(drawn, name):
    path = drawn / f"{name}.gds"
    assert guard_ring.check(path) == []
    _, cell = top_cell(path)
    ports = circuits.PLATESW_PORTS if name == "platesw" else circuits.TG_PORTS
    assert set(lef.pins(cell)) == {port for port, _ in ports}


@pytest.mark.parametrize("name", GATES)
def test_every_signal_landing_reaches_a_device(design, name):
    """Each via2 under the a and b straps sits on met2 that goes down to a via1, short buses included."""
    library = tgate.Library()
    gate = tgate.draw_tgate(library, name, cells.switches(design)[name])
    layout = library.layout

    def region(layer):
        return db.Region(gate.cell.begin_shapes_rec(layout.layer(*tech.layer(layer)))).merged()

    met2, via1, via2 = region("met2"), region("via"), region("via2")
    for net in ("a", "b"):
        _, strap = gate.terminals[net]
        landings = via2 & db.Region(strap)
        assert landings.count() >= 2
        for landing in landings.each():
            piece = met2.interacting(db.Region(landing))
            assert not piece.interacting(via1).is_empty(), f"{name}: {net} landing at {landing.bbox()} is floating"


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_design_fails(tmp_path, capsys):
    assert build.main(["--gds", str(tmp_path), "--design", str(tmp_path / "none.json")]) == 1
    assert "no design file" in capsys.readouterr().err


def test_garbled_design_fails(tmp_path, capsys):
    path = tmp_path / "garbled.json"
    path.write_text(DESIGN.read_text()[:-200])
    assert build.main(["--gds", str(tmp_path), "--design", str(path)]) == 1
    assert "not a sizing result" in capsys.readouterr().err


def test_design_without_cmfb_switch_fails(design, tmp_path, capsys):
    found = json.loads(json.dumps(design))
    del found["cmfb"]["switch_w_um"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(found))
    assert build.main(["--gds", str(tmp_path), "--design", str(path)]) == 1
    assert "switch_w_um" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.gds"))
