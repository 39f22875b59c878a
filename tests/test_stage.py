# ---------------------------------------------------------------------------
# test_stage.py  Floorplan, ports and wiring of the drawn stage
# ---------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

import klayout.db as db
import pytest

from anistage.checks import guard_ring
from anistage.layout import build, draw, stage, tgate

DESIGN = Path(__file__).with_name("cases") / "mdac15.json"
CLOCKS = {"phi1", "phi1e", "phi2", "swap", "dp", "dm", "short"} | {f"{half}_{throw}" for half in "sf"
                                                                     for throw in ("out", "up", "dn", "zero")}


@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def drawn(design):
    library = tgate.Library()
    return stage.draw_mdac15(library, "mdac15", stage.Stage(design))


# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

def test_ports_lie_on_the_edges_that_a_pipeline_abuts(drawn):
    outline = drawn.cell.bbox()
    edges = {"left": lambda box: box.left == outline.left, "right": lambda box: box.right == outline.right,
             "top": lambda box: box.top == outline.top}
    for net in stage.SIDE_PORTS[-1]:
        assert edges["left"](drawn.terminals[net][1]), net
    for net in stage.SIDE_PORTS[1]:
        assert edges["right"](drawn.terminals[net][1]), net
    for net in stage.TOP_PORTS[-1] + stage.TOP_PORTS[1]:
        assert edges["top"](drawn.terminals[net][1]), net


def test_every_port_of_the_schematic_is_labelled_once(drawn, design):
    ports = {port for port, _ in stage.Stage(design).netlist().ports}
    assert set(drawn.terminals) == ports
    texts = [shape.text.string for shape in drawn.cell.shapes(drawn.layout.layer(*stage.draw.tech.layer("met2.label")))
             .each()] + [shape.text.string for metal in ("met3", "met4")
                         for shape in drawn.cell.shapes(drawn.layout.layer(*stage.draw.tech.layer(f"{metal}.label")))
                         .each()]
    assert sorted(texts) == sorted(ports)


def test_supplies_are_on_met4(drawn):
    for net in ("vdda", "vddd", "vss"):
        assert drawn.terminals[net][0] == "met4"


# ---------------------------------------------------------------------------
# Neighbours of the bias input
# ---------------------------------------------------------------------------

def neighbours(order, net):
    index = order.index(net)
    return set(order[max(index - 1, 0):index]) | set(order[index + 1:index + 2])


def test_bias_input_runs_beside_no_clock():
    assert not neighbours(stage.CHANNEL, "ibias") & CLOCKS
    for side, lanes in stage.LANES.items():
        if "ibias" in lanes:
            assert not neighbours(lanes, "ibias") & CLOCKS
    for side, ports in stage.TOP_PORTS.items():
        if "ibias" in ports:
            assert not neighbours(ports, "ibias") & CLOCKS


def test_neighbour_check_sees_a_clock_on_either_side():
    assert neighbours(("phi1", "ibias", "vcmo"), "ibias") == {"phi1", "vcmo"}
    assert neighbours(("vcmo", "ibias", "phi1"), "ibias") == {"phi1", "vcmo"}
    assert neighbours(("ibias", "phi2"), "ibias") == {"phi2"}


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

def test_columns_of_two_nets_too_near_are_refused():
    library = tgate.Library()
    wires = stage.Wiring(draw.Canvas(library.layout, "trial"))
    space = wires.canvas.rules.m3_space
    wires.column("voutp", 0, 0, 10000)
    wires.column("voutp", stage.WIRE, 0, 10000)          # the same net may touch
    wires.column("voutn", 2 * stage.WIRE + space + stage.WIRE // 2 + 5, 0, 10000)
    with pytest.raises(stage.StageError, match="xp and voutn"):
        wires.column("xp", 3 * stage.WIRE + space + stage.WIRE // 2 + space - 10, 0, 10000)
    # above the other net's end, the same x is free
    wires.column("xp", 3 * stage.WIRE + space + stage.WIRE // 2 + space - 10, 10000 + space + 10, 20000)


def test_a_schematic_with_another_instance_is_refused(design, monkeypatch):
    netlist = stage.Stage(design).netlist()
    kept = [instance for instance in netlist.instances if instance.name != "xshort"]
    monkeypatch.setattr(stage.Stage, "netlist", lambda self: dataclasses.replace(netlist, instances=kept))
    with pytest.raises(stage.StageError, match="xshort"):
        stage.draw_mdac15(tgate.Library(), "mdac15", stage.Stage(design))


def test_stage_transistors_sit_in_closed_rings(tmp_path):
    assert build.main(["--gds", str(tmp_path), "--design", str(DESIGN), "mdac15"]) == 0
    assert guard_ring.main([str(tmp_path / "mdac15.gds")]) == 0
