# ---------------------------------------------------------------------------
# logic.py  Logic gates and the control logic, placed and routed
# ---------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import cells
from . import draw, mos as mos_layout, tech
from .tgate import STRAP, Library, Placed, drop, jumper, tie

OFFSET      = 750   # from a column's gate strap to its side straps: strap width, met3 spacing and 50 nm over
TRACK_PITCH = 560   # between channel tracks: strap width, met2 spacing and 20 nm over
RAIL        = 400   # height of a met2 supply rail on the ring sides


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def row_gap(rules):
    """From the nfet rings to the pfet rings: the pfet well reaches hv_nwell_ntap past its ring and must keep
    hv_nwell_ptap from the nfet taps. The chain track runs in this gap, clear of the rails."""
    return tech.snap(rules.hv_nwell_ptap + rules.hv_nwell_ntap)


def ring_rail(rules):
    """(bottom, top) of a supply rail above the bottom edge of a ring, centred on the ring's contacts."""
    centre = mos_layout.ring_width(rules) // 2
    return centre - RAIL // 2, centre + RAIL // 2


def pfet_row(library):
    """Height of the pfet ring bottoms over the nfet ring bottoms, one for every gate, so that gates abut."""
    rules = tech.rules(library.kit)
    tallest = max(library.mos(gate.n).ring.height() for gate in cells.gates(library.kit).values())
    return tech.snap(tallest + row_gap(rules))


# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

def _columns(gate):
    """Terminal nets of the nfet and pfet of each input's column, from the gate's schematic."""
    from ..schematic import circuits

    devices = circuits.gate_cell("gate", gate).instances
    columns = []
    for pin in gate.inputs:
        column = {}
        for side, symbol in (("n", circuits.NFET), ("p", circuits.PFET)):
            device, = (device for device in devices if device.symbol == symbol and device.pins["G"] == pin)
            column[side] = {"d": device.pins["D"], "g": pin, "s": device.pins["S"]}
        columns.append(column)
    return columns


def draw_gate(library, name, gate, labels=True):
    """One column an input, nfets below and pfets above, each in its own ring; rings abut.

    Every input and the output is a met3 strap up to the top edge. The chain nodes run on a met2 track in the
    row gap, and the supplies on met2 rails along the bottom sides of the nfet and pfet rings.
    """
    canvas = draw.Canvas(library.layout, name, library.kit)
    rules = canvas.rules
    n_drawn, p_drawn = library.mos(gate.n), library.mos(gate.p)
    step = n_drawn.ring.width()
    if p_drawn.ring.width() != step:
        raise ValueError(f"{name}: the nfet and pfet rings differ in width")
    row = pfet_row(library)
    columns = _columns(gate)

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------
    placed = []
    for index in range(len(columns)):
        left = index * step
        n = Placed(n_drawn, canvas.place(n_drawn.cell, left - n_drawn.ring.left, -n_drawn.ring.bottom))
        p = Placed(p_drawn, canvas.place(p_drawn.cell, left - p_drawn.ring.left, row - p_drawn.ring.bottom))
        placed.append({"n": n, "p": p})
    extent = db.Box()
    for column in placed:
        extent += column["n"].extent + column["p"].extent
    top = extent.top
    centres = [column["n"].ring.center().x for column in placed]

    def bus(index, side, terminal):
        return placed[index][side].terminal(terminal)[1]

    # -----------------------------------------------------------------------
    # Supplies
    # -----------------------------------------------------------------------
    right = len(columns) * step
    low, high = ring_rail(rules)
    rails = {"vss": canvas.box("met2", 0, low, right, high), "vddd": canvas.box("met2", 0, row + low, right, row + high)}
    for index, column in enumerate(placed):
        for side, net in (("n", "vss"), ("p", "vddd")):
            y = rails[net].center().y
            canvas.via1(db.Box(centres[index] - RAIL // 2, y - RAIL // 2, centres[index] + RAIL // 2, y + RAIL // 2),
                        narrow="y")
            if columns[index][side]["s"] == net:
                tie(canvas, column[side], "s")

    # -----------------------------------------------------------------------
    # Inputs
    # -----------------------------------------------------------------------
    terminals = {}
    for index, pin in enumerate(gate.inputs):
        x = centres[index]
        pads = [drop(canvas, x, bus(index, side, "g")) for side in ("n", "p")]
        terminals[pin] = ("met3", canvas.box("met3", x - STRAP // 2, pads[0].bottom, x + STRAP // 2, top))

    # -----------------------------------------------------------------------
    # Drains and sources on one level, joined along it
    # -----------------------------------------------------------------------
    for side in ("n", "p"):
        for terminal in ("d", "s"):
            for index in range(len(columns) - 1):
                net = columns[index][side][terminal]
                if net in ("vss", "vddd") or columns[index + 1][side][terminal] != net:
                    continue
                here, there = bus(index, side, terminal), bus(index + 1, side, terminal)
                canvas.box("met2", here.right, here.bottom, there.left, here.top)

    # -----------------------------------------------------------------------
    # Output: nfet drain to pfet drain in the output column, on up to the top edge
    # -----------------------------------------------------------------------
    column = next(index for index in range(len(columns)) if columns[index]["n"]["d"] == "y"
                  and columns[index]["p"]["d"] == "y")
    x = centres[column] + OFFSET
    pads = [drop(canvas, x, bus(column, side, "d")) for side in ("n", "p")]
    terminals["y"] = ("met3", canvas.box("met3", x - STRAP // 2, pads[0].bottom, x + STRAP // 2, top))

    # -----------------------------------------------------------------------
    # Chain nodes: from the bus of one column to the next through the track in the row gap
    # -----------------------------------------------------------------------
    track = row + low - rules.m2_space - STRAP // 2
    for index in range(len(columns) - 1):
        for side, leaving, entering in (("n", "s", "d"), ("p", "d", "s")):
            net = columns[index][side][leaving]
            if net in ("vss", "vddd", "y") or columns[index + 1][side][entering] != net:
                continue
            # the first column's right side holds the output, and the later ones' left sides the entering straps
            x_leave = centres[index] + (OFFSET if index else -OFFSET)
            x_enter = centres[index + 1] - OFFSET
            run = jumper(canvas, track, x_leave, x_enter)
            for x, box in ((x_leave, bus(index, side, leaving)), (x_enter, bus(index + 1, side, entering))):
                pads = [drop(canvas, x, box), drop(canvas, x, run)]
                canvas.box("met3", x - STRAP // 2, min(pad.bottom for pad in pads), x + STRAP // 2,
                           max(pad.top for pad in pads))

    # thick oxide over the whole gate, so that the row gap keeps no hvi spacing
    canvas.box("hvi", *draw.corners(extent))

    terminals["vss"] = ("met2", rails["vss"])
    terminals["vddd"] = ("met2", rails["vddd"])
    if labels:
        for net, (metal, box) in terminals.items():
            canvas.pin(metal, net, box)
    rings = db.Box(0, 0, right, max(column["p"].ring.top for column in placed))
    return mos_layout.Drawn(library.layout, canvas.cell, terminals, rings, extent)


# ---------------------------------------------------------------------------
# Control logic
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Control:
    """Gates in one row in the schematic's order, each pin's net, and the ports of the whole."""

    instances: tuple    # (name, gate, ((pin, net), ...))
    ports: tuple
    kit: str = "sky130A"


def control(kit="sky130A"):
    """The control logic of the schematic, on the gates of the cell parameters."""
    from ..schematic import circuits

    gates = cells.gates(kit)
    cell = circuits.ctrl()
    instances = []
    for instance in cell.instances:
        kind = instance.symbol.removesuffix(".sym")
        if kind not in gates:
            raise ValueError(f"ctrl: {instance.name} is a {kind}, which is no logic gate")
        instances.append((instance.name, kind, tuple(instance.pins.items())))
    return Control(tuple(instances), tuple(port for port, _ in cell.ports), kit)


def tracks(spans, spacing):
    """Track of each net on the left-edge rule: nets sorted by their left end, each on the lowest free track."""
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + spacing <= left:
                ends[index], found[net] = right, index
                break
        else:
            found[net] = len(ends)
            ends.append(right)
    return found


def draw_control(library, name, logic, labels=True):
    """The gates side by side with abutting rings, and a channel above them in which every net with more than one
    pin runs on its own met2 track. Pins rise to the tracks on met3; ports rise on to the top edge."""
    canvas = draw.Canvas(library.layout, name, library.kit)
    rules = canvas.rules
    gates = cells.gates(library.kit)
    drawn = {kind: draw_gate(library, f"{name}_{kind}", gates[kind], labels=False)
             for kind in sorted({kind for _, kind, _ in logic.instances})}

    # -----------------------------------------------------------------------
    # Placement
    # -----------------------------------------------------------------------
    placed, x = [], 0
    for _, kind, _ in logic.instances:
        gate = drawn[kind]
        placed.append(Placed(gate, canvas.place(gate.cell, x - gate.ring.left, -gate.ring.bottom)))
        x += gate.ring.width()
    extent = db.Box()
    for part in placed:
        extent += part.extent
    canvas.box("hvi", *draw.corners(extent))

    # -----------------------------------------------------------------------
    # Pins and tracks
    # -----------------------------------------------------------------------
    pins = {}
    for (instance, _, nets), part in zip(logic.instances, placed):
        for pin, net in nets:
            if net in ("vddd", "vss"):
                continue
            _, box = part.terminal(pin)
            pins.setdefault(net, []).append(box)
    missing = [port for port in logic.ports if port not in pins and port not in ("vddd", "vss")]
    if missing:
        raise ValueError(f"{name}: no gate pin on the ports {', '.join(missing)}")
    centre = lambda box: box.center().x
    spans = {net: (min(map(centre, boxes)) - STRAP // 2, max(map(centre, boxes)) + STRAP // 2)
             for net, boxes in pins.items() if len(boxes) > 1}
    assigned = tracks(spans, rules.m2_space)
    floor = extent.top + rules.m2_space + STRAP // 2
    count = max(assigned.values(), default=-1) + 1
    ceiling = floor + count * TRACK_PITCH

    terminals = {}
    for net, boxes in pins.items():
        port = net in logic.ports
        if net in assigned:
            y = floor + assigned[net] * TRACK_PITCH
            run = jumper(canvas, y, *(centre(box) for box in (min(boxes, key=centre), max(boxes, key=centre))))
            for box in boxes:
                pad = drop(canvas, centre(box), run)
                canvas.box("met3", box.left, box.top, box.right, pad.top)
            # a port rises on from its leftmost pin
            if port:
                box = min(boxes, key=centre)
                terminals[net] = ("met3", canvas.box("met3", box.left, y, box.right, ceiling))
        elif port:
            box = boxes[0]
            terminals[net] = ("met3", canvas.box("met3", box.left, box.top, box.right, ceiling))
        else:
            raise ValueError(f"{name}: the net {net} reaches one pin and no port")

    # -----------------------------------------------------------------------
    # Supplies along the rails of the gates
    # -----------------------------------------------------------------------
    for net in ("vss", "vddd"):
        first, last = placed[0].terminal(net)[1], placed[-1].terminal(net)[1]
        terminals[net] = ("met2", canvas.box("met2", first.left, first.bottom, last.right, first.top))

    if labels:
        for net in logic.ports:
            metal, box = terminals[net]
            canvas.pin(metal, net, box)
    rings = db.Box(placed[0].ring.left, placed[0].ring.bottom, placed[-1].ring.right, ceiling)
    return mos_layout.Drawn(library.layout, canvas.cell, terminals, rings, extent + rings)


# ---------------------------------------------------------------------------
# Catalogue
# ---------------------------------------------------------------------------

def catalogue(kit="sky130A"):
    """The gates and the control logic, by cell name."""
    return {**cells.gates(kit), "ctrl": control(kit)}


def draw_cell(library, name, cell):
    if isinstance(cell, cells.Gate):
        return draw_gate(library, name, cell)
    if isinstance(cell, Control):
        return draw_control(library, name, cell)
    raise TypeError(f"no logic layout for a {type(cell).__name__}")
