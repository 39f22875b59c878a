# ---------------------------------------------------------------------------
# test_ota.py  Rows, symmetry and pins of the drawn OTA
# ---------------------------------------------------------------------------

import collections
import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from anistage.checks import guard_ring
from anistage.layout import build, draw, lef, ota, rows, tgate
from anistage.schematic import circuits

DESIGN = Path(__file__).with_name("cases") / "mdac15.json"
MAIN   = {"MIN": "in", "MNC": "nsrc", "MNK": "ncas", "MPK": "pcas", "MPS": "psrc"}


@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def placed(design):
    library = tgate.Library()
    canvas = draw.Canvas(library.layout, "fdota")
    found = ota.devices(ota.Ota(design).netlist())
    return found, ota.place_rows(canvas, library, "fdota", found)[-1]


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--gds", str(folder), "--design", str(DESIGN), "fdota"]) == 0
    layout = db.Layout()
    layout.read(str(folder / "fdota.gds"))
    return folder / "fdota.gds", layout


def fingers_of(placed):
    """{device: [(x, y, l, w)]} of every drawn gate, dummies left out, in the cell's coordinates."""
    found = collections.defaultdict(list)
    for row, trans in placed:
        for finger in row.fingers:
            if finger.device:
                found[finger.device].append((finger.x + trans.disp.x, trans.disp.y, finger.l, finger.w))
    return found


# ---------------------------------------------------------------------------
# Devices as the design sizes them
# ---------------------------------------------------------------------------

def test_every_device_is_drawn_with_its_fingers_and_size(placed):
    found, rows_placed = placed
    drawn = fingers_of(rows_placed)
    assert set(drawn) == set(found)
    for name, device in found.items():
        assert len(drawn[name]) == device.fingers, name
        assert {(l, w) for _, _, l, w in drawn[name]} == {(round(device.l * 1000), round(device.w * 1000))}, name


@pytest.mark.parametrize("stem, key", MAIN.items())
def test_main_groups_match_the_design_file(placed, design, stem, key):
    entry = design["devices"][key]
    drawn = fingers_of(placed[1])
    share = float(design["cmfb"]["fraction"]) if key == "nsrc" else 1.0
    for half in ("p", "n"):
        gates = drawn[f"{stem}{half}"]
        assert len(gates) == round(int(entry["fingers"]) * share)
        assert gates[0][3] == round(entry["w_um"] / int(entry["fingers"]) * 1000)
        assert gates[0][2] == round(entry["l_um"] * 1000)


def test_rows_end_in_dummies(placed):
    for row, _ in placed[1]:
        assert row.fingers[0].device is None and row.fingers[-1].device is None
        assert all(finger.device for finger in row.fingers[1:-1]), row.cell.name


# ---------------------------------------------------------------------------
# Symmetry
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stem", MAIN)
def test_halves_mirror_about_the_axis(placed, stem):
    drawn = fingers_of(placed[1])
    mirrored = sorted((-x - l, y, l, w) for x, y, l, w in drawn[f"{stem}p"])
    assert mirrored == sorted(drawn[f"{stem}n"])


def test_input_pair_shares_its_centroid(placed):
    """Exactly for an even finger count, within a finger's pitch for an odd one, whose rows differ by one."""
    found, rows_placed = placed
    drawn = fingers_of(rows_placed)

    def centroid(name):
        gates = drawn[name]
        return sum(x + l / 2 for x, _, l, _ in gates) / len(gates), sum(y for _, y, _, _ in gates) / len(gates)

    (xp, yp), (xn, yn) = centroid("MINp"), centroid("MINn")
    pitch = 0 if found["MINp"].fingers % 2 == 0 else 290 + drawn["MINp"][0][2]
    assert abs(xp - xn) <= pitch + 1 and yp == pytest.approx(yn)
    assert len({y for _, y, _, _ in drawn["MINp"]}) == 2


def test_paired_pins_mirror_about_one_axis(drawn):
    pins = lef.pins(drawn[1].top_cell())
    centre = {net: pins[net][0][1].center().x for net in ("inp", "inn", "outp", "outn")}
    assert centre["inp"] + centre["inn"] == centre["outp"] + centre["outn"]
    assert centre["inp"] < centre["inn"] and centre["outp"] < centre["outn"]


def test_drawn_cell_is_ringed_and_labelled(drawn):
    path, layout = drawn
    assert guard_ring.check(path) == []
    assert set(lef.pins(layout.top_cell())) == {port for port, _ in circuits.FDOTA_PORTS}


# ---------------------------------------------------------------------------
# Patterns
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 2, 7, 18])
def test_interleave_mirrors_with_the_devices_swapped(count):
    sequence = rows.interleave("a", "b", count)
    swap = {"a": "b", "b": "a"}
    assert sequence.count("a") == sequence.count("b") == count
    assert [swap[name] for name in reversed(sequence)] == sequence


def test_odd_interleave_leads_with_one_finger():
    assert rows.interleave("a", "b", 3) == ["a", "b", "b", "a", "a", "b"]
    assert rows.interleave("a", "b", 4)[:3] == ["a", "a", "b"]


def device(name, d, s, w=1.0):
    return rows.Device(name, "n", d, "g", s, "vss", w, 0.5, 2)


def test_shared_sources_need_no_break():
    found = {"a": device("a", "x", "vss"), "b": device("b", "y", "vss")}
    assert len(rows.islands(["a", "a", "b", "b", "a", "a"], found)) == 1


def test_unshared_devices_break_the_diffusion():
    found = {"a": device("a", "x", "u"), "b": device("b", "y", "v")}
    islands = rows.islands(["a", "a", "b", "b"], found)
    assert [[name for name, _, _ in island] for island in islands] == [["a", "a"], ["b", "b"]]
    assert [island[0][1] for island in islands] == ["u", "v"]


def test_width_change_breaks_the_diffusion():
    found = {"a": device("a", "x", "vss"), "b": device("b", "y", "vss", 2.0)}
    assert len(rows.islands(["a", "a", "b", "b"], found)) == 2


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_net_without_a_bus_refused():
    found = {"a": device("a", "x", "vss")}
    with pytest.raises(rows.RowError, match="net x of a needs a bus"):
        rows.draw_row(draw.new_layout(), "row", ["a"], found, (), ("vss",), {"above": "g"}, "vss")


def test_gate_without_a_bar_refused():
    found = {"a": device("a", "x", "vss")}
    with pytest.raises(rows.RowError, match="gate g of a has no bar"):
        rows.draw_row(draw.new_layout(), "row", ["a"], found, ("x",), ("vss",), {"above": "h"}, "vss")


def test_device_that_no_row_places_refused(placed):
    found = dict(placed[0])
    found["MEXTRA"] = rows.Device("MEXTRA", "n", "vbn", "vbn", "vss", "vss", 1.0, 0.5, 1)
    with pytest.raises(ota.OtaError, match="MEXTRA has 1 fingers but the rows place 0"):
        ota.plan(found)


def test_full_column_track_refused():
    canvas = draw.Canvas(draw.new_layout(), "columns")
    columns = ota.Columns(canvas)
    columns.add("a", 0, 0, 1000)
    assert columns.find("b", -700, 700, 0, 1000) in (-700, 700)
    with pytest.raises(ota.OtaError, match="no room for a column of b"):
        columns.find("b", -695, 695, 0, 1000)


def test_design_without_cmfb_refused(design, tmp_path):
    broken = copy.deepcopy(design)
    del broken["cmfb"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    assert build.main(["--gds", str(tmp_path), "--design", str(path), "fdota"]) == 1


# ---------------------------------------------------------------------------
# Shields and guards
# ---------------------------------------------------------------------------

def small_row(above, guard=None):
    found = {"a": device("a", "x", "vss"), "b": device("b", "y", "vss")}
    layout = draw.new_layout()
    row = rows.draw_row(layout, "row", ["a", "a", "b", "b"], found, above, ("vss",), {"above": "g"}, "vss",
                        guard=guard)
    vias = db.Region(row.cell.begin_shapes_rec(layout.layer(*rows.tech.layer("via"))))
    return layout, row, vias


def test_shield_bus_reaches_no_strip():
    _, row, vias = small_row(("~vss", "x", "y", "~vss"))
    source, *shields = row.terminals["vss"]
    assert len(shields) == 2
    assert not (vias & db.Region(source)).is_empty()
    for shield in shields:
        assert (vias & db.Region(shield)).is_empty()
    assert shields[0].top < row.terminals["x"][0].bottom and shields[1].bottom > row.terminals["y"][0].top


def test_guard_lies_beyond_the_bar():
    _, row, _ = small_row(("x", "y"), guard="vss")
    bar = row.terminals["g"][0]
    guard = row.terminals["vss"][-1]
    assert guard.bottom - bar.top == rows.GUARD_SPACE


def test_strip_net_given_two_buses_refused():
    with pytest.raises(rows.RowError, match="net vss of a needs a bus above or below, and one only"):
        small_row(("x", "y", "vss"))


# ---------------------------------------------------------------------------
# CMFB
# ---------------------------------------------------------------------------

def test_cmfb_units_and_switches_as_the_design_sizes_them(drawn, design):
    _, layout = drawn
    top = layout.top_cell()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*rows.tech.layer("capm"))))
    cmfb = design["cmfb"]
    side = round(cmfb["unit_side_um"] * 1000)
    assert capm.count() == 2 * (cmfb["sense_units"] + cmfb["refresh_units"])
    assert {(box.bbox().width(), box.bbox().height()) for box in capm.each()} == {(side, side)}
    switches = [instance for instance in top.each_inst() if instance.cell.name == "tgcm"]
    assert len(switches) == 8
    assert sorted(instance.trans.is_mirror() for instance in switches) == [False] * 4 + [True] * 4


def test_cmfb_channel_keeps_the_clocks_off_cmfb_and_the_sense_nets():
    order = list(ota.CHANNEL)
    neighbours = {net: {order[index + step] for step in (-1, 1) if 0 <= index + step < len(order)}
                  for index, net in enumerate(order)}
    for net in ("cmfb", "sensep", "sensen"):
        assert not neighbours[net] & {"phi1", "phi2"}, net
    # each sense net beside the same kind of net as the other, half for half
    mirror = {"sensep": "sensen", "rbp": "rbn", "rtp": "rtn"}
    mirror |= {n: p for p, n in mirror.items()}
    assert {mirror.get(net, net) for net in neighbours["sensep"]} == neighbours["sensen"]
    assert set(order) == {"cmfb", "sensep", "sensen", "rbp", "rbn", "rtp", "rtn", "vbn", "vcmo", "phi1", "phi2"}
