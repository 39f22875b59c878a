# ---------------------------------------------------------------------------
# test_logic.py  Layouts of the logic gates and the control logic
# ---------------------------------------------------------------------------

import pytest

from anistage import cells
from anistage.checks import guard_ring
from anistage.layout import build, draw, lef, logic
from anistage.schematic import circuits


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every logic cell drawn into its own GDS, as the build does, with its layout held so that the cell lives."""
    folder = tmp_path_factory.mktemp("gds")
    found = {}
    for name, cell in logic.catalogue().items():
        layout, top = build.draw_cell(name, cell)
        found[name] = (top, draw.write(layout, top, folder / f"{name}.gds"), layout)
    return found


SCHEMATIC = {"inv": circuits.INV, "nand2": circuits.NAND2, "nand3": circuits.NAND3, "nor2": circuits.NOR2,
             "ctrl": circuits.ctrl()}


@pytest.mark.parametrize("name", list(SCHEMATIC))
def test_ports_labelled_as_in_schematic(drawn, name):
    top, _, _ = drawn[name]
    assert set(lef.pins(top)) == {port for port, _ in SCHEMATIC[name].ports}


@pytest.mark.parametrize("name", list(SCHEMATIC))
def test_every_device_ringed(drawn, name):
    _, path, _ = drawn[name]
    findings = guard_ring.survey(path)
    assert not [finding for finding in findings if not finding.ringed]
    devices = sum(1 for instance in SCHEMATIC[name].instances if instance.symbol.startswith("sky130_fd_pr/"))
    if name == "ctrl":
        gates = {"inv": 2, "nand2": 4, "nand3": 6, "nor2": 4}
        devices = sum(gates[instance.symbol.removesuffix(".sym")] for instance in SCHEMATIC[name].instances)
    assert len(findings) == devices


@pytest.mark.parametrize("name", ["inv", "nand2", "nand3", "nor2", "ctrl"])
def test_signal_pins_reach_top_edge(drawn, name):
    top, _, _ = drawn[name]
    for net, shapes in lef.pins(top).items():
        if net in ("vddd", "vss"):
            assert [metal for metal, _ in shapes] == ["met2"]
            continue
        (metal, box), = shapes
        assert metal == "met3"
        assert box.top == top.bbox().top


def test_gate_devices_are_the_schematics():
    for name, gate in cells.gates().items():
        devices = {instance.name: instance.params for instance in SCHEMATIC[name].instances}
        for instance, params in devices.items():
            mos = gate.n if instance.startswith("MN") else gate.p
            assert (params["W"], params["L"], params["mult"]) == (mos.finger_w, mos.l, mos.fingers)


def test_gate_parameters_refused():
    with pytest.raises(cells.ParameterError, match="takes 2 to 3 inputs"):
        cells.gate("nand", ("a",))
    with pytest.raises(cells.ParameterError, match="kind must be"):
        cells.gate("xor", ("a", "b"))
    with pytest.raises(cells.ParameterError, match="repeat"):
        cells.gate("nor", ("a", "a"))


# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_tracks_share_only_apart(order):
    spans = {"a": (0, 1000), "b": (900, 2000), "c": (1140, 3000)}
    found = logic.tracks({net: spans[net] for net in order}, 140)
    assert found == {"a": 0, "b": 1, "c": 0}


def test_tracks_keep_spacing():
    assert logic.tracks({"a": (0, 1000), "b": (1139, 2000)}, 140) == {"a": 0, "b": 1}
    assert logic.tracks({"a": (0, 1000), "b": (1140, 2000)}, 140) == {"a": 0, "b": 0}


def test_control_refuses_a_lone_net():
    control = logic.control()
    name, kind, pins = control.instances[0]
    lone = tuple((pin, "nowhere" if pin == "y" else net) for pin, net in pins)
    broken = logic.Control((( name, kind, lone), *control.instances[1:]), control.ports)
    with pytest.raises(ValueError, match="reaches one pin and no port"):
        logic.draw_control(logic.Library(), "ctrl", broken)
