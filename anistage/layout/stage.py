# ---------------------------------------------------------------------------
# stage.py  The MDAC stage: array, OTA, switches and control wired
# ---------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import cells
from ..schematic import circuits
from . import draw, logic, mim, mos, ota, tgate

WIRE      = tgate.STRAP     # met2 track and met3 lane width
TRACK     = 1200            # met2 channel pitch
LANE      = 1200            # met3 lane pitch
OUTPUT    = 1200            # width of the outputs' own runs, which carry the feedback current to Cf
GAP       = 2000            # between cells of the switch row
SUPPLY    = ota.SUPPLY      # met4 strap width
TOP_WIDE  = 1000            # met4 summing-node runs
ZONE      = {"out": 1500, "vcmi": 3000, "sum": 6000, "array": 9000}   # above the OTA's top edge
LOW       = 2000            # the far plate's run below the switch row
ROW_SPACE = 4500            # array top to switch row
SWITCH_GAP = 4000           # between the two switches of a half, room for the gate supply lanes
EDGE      = 2000            # outermost lane or column to the supply trunk

# switch row from the axis out on each side, and the channel's tracks from the switch row up
ROW        = ("xsws", "xswf")
CHANNEL    = ("vrefp", "voutp", "voutn", "vrefn", "vinp", "vinn", "vcm", "vcmi", "ibias", "vcmo",
              "phi1", "phi1e", "phi2", "s_out", "s_up", "s_dn", "s_zero", "f_out", "f_up", "f_dn", "f_zero",
              "short", "swap", "dp", "dm")
# lanes beside the stage from the channel down, inner first. The bias input is a node of high impedance, so that a
# clock beside it moves every current of the OTA: it runs between quiet nets, in the channel, its lane and its port.
LANES      = {-1: ("voutp", "vcmi", "ibias", "vcmo", "phi1e", "phi1", "phi2"), 1: ("voutn", "vcmi", "phi1e")}
# columns from the channel up to the top edge, inner first
TOP_PORTS  = {-1: ("phi2", "swap", "dp", "dm", "phi1", "phi1e", "vcmo", "ibias"), 1: ("vrefp", "vrefn", "vcm", "vcmi")}
SIDE_PORTS = {-1: ("vinp", "vinn"), 1: ("voutp", "voutn")}
PARTNERS   = {"vinp": "vinn", "vinn": "vinp", "voutp": "voutn", "voutn": "voutp"}
OUTPUTS    = ("voutp", "voutn")


class StageError(ValueError):
    pass


@dataclasses.dataclass(eq=False)
class Stage:
    """The MDAC stage of a sizing result."""

    design: dict

    def netlist(self):
        return circuits.cells_of(self.design)["mdac15"]

    def parts(self, kit="sky130A"):
        return {**cells.sized(self.design, kit), "fdota": ota.Ota(self.design), "ctrl": logic.control(kit)}


# ---------------------------------------------------------------------------
# Wiring helpers
# ---------------------------------------------------------------------------

class Wiring:
    """Straight wires of one width on the stage's canvas, and the landings between them. Every met3 column is
    kept, so that two nets' columns that come too near are refused before the layout checks see them."""

    def __init__(self, canvas):
        self.canvas, self.columns = canvas, []

    def column(self, net, x, y0, y1, width=WIRE):
        box = self.vertical("met3", x, y0, y1, width)
        space = self.canvas.rules.m3_space
        for other, placed in self.columns:
            if other != net and box.enlarged(space - 5, space - 5).overlaps(placed):
                raise StageError(f"the met3 columns of {net} and {other} meet near x = {x} nm, y = {y0} to {y1} nm")
        self.columns.append((net, box))
        return box

    def vertical(self, metal, x, y0, y1, width=WIRE):
        return self.canvas.box(metal, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))

    def horizontal(self, metal, y, x0, x1, width=WIRE):
        return self.canvas.box(metal, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)

    def via2(self, x, y, width=WIRE, height=WIRE):
        x, y = x - x % 5, y - y % 5
        return self.canvas.via2(db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2))

    def via3(self, x, y):
        ota.via3(self.canvas, x, y)

    def stack(self, x, y, top="met4"):
        x, y = x - x % 5, y - y % 5
        ota.stack(self.canvas, x, y, top)


def snap(value):
    return value - value % 5


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def draw_mdac15(library, name, stage, labels=True):
    canvas = draw.Canvas(library.layout, name, library.kit)
    wires = Wiring(canvas)
    parts = stage.parts(library.kit)
    instances = {instance.name: instance for instance in stage.netlist().instances}
    expected = {"xota", "xcap", "xctrl", "xtopp", "xtopn", "xshort", "xswsp", "xswfp", "xswsn", "xswfn"}
    if set(instances) != expected:
        raise StageError(f"the stage draws {', '.join(sorted(expected))}, not {', '.join(sorted(instances))}")

    def net(instance, pin):
        return instances[instance].pins[pin]

    drawn = {
        "fdota": ota.draw_fdota(library, "fdota", parts["fdota"]),
        "caparray": mim.draw_caparray(library, "caparray", parts["caparray"]),
        "platesw": tgate.draw_swapsw(library, "platesw", parts["platesw"]),
        "tgtop": tgate.draw_tgate(library, "tgtop", parts["tgtop"]),
        "tgplate": tgate.draw_tgate(library, "tgplate", parts["tgplate"]),
        "ctrl": logic.draw_control(library, "ctrl", parts["ctrl"]),
    }

    def place(cell, trans):
        canvas.cell.insert(db.CellInstArray(drawn[cell].cell.cell_index(), trans))
        return tgate.Placed(drawn[cell], trans)

    # -----------------------------------------------------------------------
    # OTA, its top edge at y = 330 nm, its axis at x = 0
    # -----------------------------------------------------------------------
    amp = place("fdota", db.Trans())
    top_edge = amp.extent.top

    # -----------------------------------------------------------------------
    # Array, turned so that half p leaves on the left and half n on the right
    # -----------------------------------------------------------------------
    turned = db.Trans(db.Trans.R90)
    array = drawn["caparray"]
    topp, topn = (turned * array.terminals[pin][1] for pin in ("topp", "topn"))
    extent = turned * array.extent
    shift = db.Trans(-(topp.center().x + topn.center().x) // 2, top_edge + ZONE["array"] - extent.bottom)
    cap = place("caparray", shift * turned)
    buses = {pin: cap.terminal(pin)[1] for pin in ("topp", "topn", "csp", "cfp", "csn", "cfn")}
    # the turned array's vss buses lie just inside the bottom-plate buses
    vss_x = {-1: buses["csp"].center().x + (buses["csp"].center().x - buses["cfp"].center().x),
             1: buses["csn"].center().x + (buses["csn"].center().x - buses["cfn"].center().x)}
    array_top = cap.extent.top

    # -----------------------------------------------------------------------
    # Switch row: the plate switches of each half and the output short between them
    # -----------------------------------------------------------------------
    switch = drawn["platesw"]
    short_cell = drawn["tgplate"]
    # rings level, so that every gate's rails lie at one height
    ring_bottom = array_top + ROW_SPACE
    short_x = -(short_cell.extent.left + short_cell.extent.right) // 2
    short = place("tgplate", db.Trans(short_x, ring_bottom - short_cell.ring.bottom))
    switches = {}
    for side, half in ((-1, "p"), (1, "n")):
        edge = short.extent.left - GAP if side < 0 else short.extent.right + GAP
        for stem in ROW:
            instance = f"{stem}{half}"
            if side < 0:
                trans = db.Trans(edge - switch.extent.right, ring_bottom - switch.ring.bottom)
            else:
                trans = db.Trans(db.Trans.M90, edge + switch.extent.right, ring_bottom - switch.ring.bottom)
            switches[instance] = place("platesw", trans)
            placed = switches[instance].extent
            edge = placed.left - SWITCH_GAP if side < 0 else placed.right + SWITCH_GAP
    row_left = min(part.extent.left for part in switches.values())
    row_right = max(part.extent.right for part in switches.values())
    row_top = max(part.extent.top for part in list(switches.values()) + [short])

    # -----------------------------------------------------------------------
    # Top-plate switches beside the array, summing-node pin towards it
    # -----------------------------------------------------------------------
    gate = drawn["tgtop"]
    tops = {}
    for side, instance, bus in ((-1, "xtopp", "cfp"), (1, "xtopn", "cfn")):
        y = top_edge + ZONE["array"] + 2 * LOW - gate.extent.bottom
        if side < 0:
            trans = db.Trans(buses[bus].left - 3 * LANE - gate.extent.right, y)
        else:
            trans = db.Trans(db.Trans.M90, buses[bus].right + 3 * LANE + gate.extent.right, y)
        tops[instance] = place("tgtop", trans)

    # -----------------------------------------------------------------------
    # Channel above the switch row, control logic above it, turned over so that its pins face down
    # -----------------------------------------------------------------------
    channel_bottom = row_top + GAP
    width = {net: OUTPUT if net in OUTPUTS else WIRE for net in CHANNEL}
    track, y = {}, channel_bottom
    for net_name in CHANNEL:
        track[net_name] = y + width[net_name] // 2
        y += width[net_name] + TRACK - WIRE
    channel_top = y
    control = drawn["ctrl"]
    flipped = db.Trans(db.Trans.M0)
    control_extent = flipped * control.extent
    logic_part = place("ctrl", db.Trans(-(control_extent.left + control_extent.right) // 2,
                                        channel_top + GAP - control_extent.bottom) * flipped)
    logic_extent = logic_part.extent

    # lanes and columns outside the switch row and the control logic
    lane_x = {}
    for side, nets in LANES.items():
        x, lane_x[side] = max(-row_left, row_right) + 3 * LANE - WIRE // 2, []
        for net_name in nets:
            lane_x[side].append(side * (x + width[net_name] // 2))
            x += width[net_name] + LANE - WIRE
    beyond = max(abs(x) for xs in lane_x.values() for x in xs) + LANE
    port_x = {side: [side * (beyond + index * LANE) for index in range(len(nets))] for side, nets in TOP_PORTS.items()}
    outer = max(abs(x) for xs in port_x.values() for x in xs) + EDGE
    top = logic_extent.top + GAP
    trunk_x = {"vss": -outer - SUPPLY // 2, "vddd": outer + SUPPLY // 2}

    # every landing of a channel track, by net
    taps = {net: [] for net in CHANNEL}

    # -----------------------------------------------------------------------
    # Switch row up to the channel
    # -----------------------------------------------------------------------
    for instance, part in list(switches.items()) + [("xshort", short)]:
        pins = instances[instance].pins
        for pin, net_name in pins.items():
            if net_name not in track:
                continue
            metal, box = part.terminal(pin)
            if metal != "met3":
                raise StageError(f"{instance}.{pin} is on {metal}, not met3")
            x = box.center().x
            wires.column(net_name, x, box.bottom, track[net_name] + width[net_name] // 2)
            taps[net_name].append(x)

    # -----------------------------------------------------------------------
    # Control logic down to the channel
    # -----------------------------------------------------------------------
    for pin, net_name in instances["xctrl"].pins.items():
        if net_name in ("vddd", "vss"):
            continue
        metal, box = logic_part.terminal(pin)
        x = box.center().x
        wires.column(net_name, x, track[net_name] - width[net_name] // 2, box.top)
        taps[net_name].append(x)

    # -----------------------------------------------------------------------
    # Plates: each switch's plate bus to its array bus
    # -----------------------------------------------------------------------
    for side, half in ((-1, "p"), (1, "n")):
        near, far = switches[f"xsws{half}"], switches[f"xswf{half}"]
        near_bus, far_bus = buses[f"cs{half}"], buses[f"cf{half}"]
        plate_y = near.terminal("plate")[1].center().y
        x = near_bus.center().x
        wires.column(f"cs{half}", x, near_bus.top, plate_y + WIRE // 2, near_bus.width())
        wires.via2(x, plate_y)
        plate = near.terminal("plate")[1]
        if not plate.left + WIRE <= x <= plate.right - WIRE:
            raise StageError(f"the plate bus of xsws{half} does not reach its array bus")

        far_plate = far.terminal("plate")[1]
        end = snap(far_plate.right - WIRE // 2 if side < 0 else far_plate.left + WIRE // 2)
        low = snap(plate_y - LOW)
        wires.via2(end, plate_y)
        wires.column(f"cf{half}", end, plate_y + WIRE // 2, low - WIRE // 2)
        wires.via2(end, low)
        wires.horizontal("met2", low, end, far_bus.center().x)
        wires.column(f"cf{half}", far_bus.center().x, far_bus.top, low + WIRE // 2, far_bus.width())
        wires.via2(far_bus.center().x, low)

    # -----------------------------------------------------------------------
    # Summing nodes: top-plate bus down to the OTA input, and across to the top-plate switch
    # -----------------------------------------------------------------------
    summing = top_edge + ZONE["sum"]
    for side, bus, pin, instance in ((-1, "topp", "inp", "xtopp"), (1, "topn", "inn", "xtopn")):
        strap = buses[bus]
        canvas.box("met4", strap.left, summing - TOP_WIDE // 2, strap.right, strap.bottom)
        column = amp.terminal(pin)[1]
        x = column.center().x
        wires.horizontal("met4", summing, x, strap.center().x, TOP_WIDE)
        wires.column(net("xota", pin), x, column.bottom, summing + WIRE)
        wires.via3(x, summing)

        # the switch's summing pin meets a run from the bus at its middle
        a = tops[instance].terminal("a")[1]
        y = snap(a.center().y)
        wires.horizontal("met4", y, a.center().x, strap.center().x, TOP_WIDE)
        wires.via3(a.center().x, y)

    # -----------------------------------------------------------------------
    # Outputs, the summing-node level's vcmi and the lanes
    # -----------------------------------------------------------------------
    output_y = top_edge + ZONE["out"]
    vcmi_y = top_edge + ZONE["vcmi"]
    lanes = {}
    for side, nets in LANES.items():
        for net_name, x in zip(nets, lane_x[side]):
            lanes[(side, net_name)] = x
            taps[net_name].append(x)

    ends = {}   # lowest landing of each lane
    for side, pin in ((-1, "outp"), (1, "outn")):
        column = amp.terminal(pin)[1]
        x = column.center().x
        net_name = net("xota", pin)
        wires.column(net("xota", pin), x, column.bottom, output_y + WIRE // 2)
        wires.via2(x, output_y)
        lane = lanes[(side, net_name)]
        # narrow where it passes under the summing node's column, wide beyond it
        inner = amp.terminal({"outp": "inp", "outn": "inn"}[pin])[1].center().x + side * 2 * WIRE
        wires.horizontal("met2", output_y, x, inner)
        wires.horizontal("met2", output_y, inner, lane, OUTPUT)
        wires.via2(lane, output_y, OUTPUT, OUTPUT)

    # vcmi at the OTA's pin, joined to both vcmi lanes
    column = amp.terminal("vcmi")[1]
    wires.column("vcmi", column.center().x, column.bottom, vcmi_y + WIRE)
    wires.via2(column.center().x, vcmi_y)
    wires.horizontal("met2", vcmi_y, lanes[(-1, "vcmi")], lanes[(1, "vcmi")])
    for side in (-1, 1):
        wires.via2(lanes[(side, "vcmi")], vcmi_y)
    ends["vcmi"] = vcmi_y

    # the top-plate switches' vcmi from below and phi1e from above
    for side, instance in ((-1, "xtopp"), (1, "xtopn")):
        part = tops[instance]
        b = part.terminal("b")[1]
        y = snap(part.extent.bottom - LOW)
        wires.column("vcmi", b.center().x, b.top, y - WIRE // 2)
        wires.via2(b.center().x, y)
        wires.horizontal("met2", y, b.center().x, lanes[(side, "vcmi")])
        wires.via2(lanes[(side, "vcmi")], y)
        en = part.terminal("en")[1]
        y = snap(part.extent.top + LOW)
        wires.column("phi1e", en.center().x, en.bottom, y + WIRE // 2)
        wires.via2(en.center().x, y)
        wires.horizontal("met2", y, en.center().x, lanes[(side, "phi1e")])
        wires.via2(lanes[(side, "phi1e")], y)
        ends[(side, "phi1e")] = y

    # the OTA's channel pins, carried out to the lanes on met2 from the channel's ends
    for net_name, side in (("voutp", -1), ("voutn", 1), ("vcmo", -1), ("phi1", -1), ("phi2", -1)):
        pin = {"voutp": "sensep", "voutn": "sensen"}.get(net_name, net_name)
        metal, box = amp.terminal(pin)
        if metal != "met2":
            raise StageError(f"the OTA's {pin} is on {metal}, not met2")
        bus_y = box.center().y
        end = box.left if side < 0 else -box.left
        lane = lanes[(side, net_name)]
        wires.horizontal("met2", bus_y, end, lane)
        wires.via2(lane, bus_y)
        ends[(side, net_name)] = bus_y

    # ibias, raised on met4 inside the OTA, reached on met4 from its lane
    metal, box = amp.terminal("ibias")
    lane = lanes[(-1, "ibias")]
    wires.via3(lane, box.center().y)
    wires.horizontal("met4", box.center().y, box.center().x, lane, WIRE + 2 * canvas.rules.m4_via3)
    ends[(-1, "ibias")] = box.center().y

    for (side, net_name), x in lanes.items():
        low = ends.get((side, net_name), ends.get(net_name))
        if low is None:
            raise StageError(f"the lane of {net_name} on side {side} reaches nothing")
        wires.column(net_name, x, low - WIRE // 2, track[net_name] + width[net_name] // 2, width[net_name])

    # -----------------------------------------------------------------------
    # Top-edge columns
    # -----------------------------------------------------------------------
    terminals = {}
    for side, nets in TOP_PORTS.items():
        for net_name, x in zip(nets, port_x[side]):
            column = wires.column(net_name, x, track[net_name] - width[net_name] // 2, top)
            taps[net_name].append(x)
            terminals[net_name] = ("met3", db.Box(column.left, top - 2 * WIRE, column.right, top))

    # -----------------------------------------------------------------------
    # Channel tracks, each from its leftmost to its rightmost landing, the side ports to the edges
    # -----------------------------------------------------------------------
    left_edge, right_edge = trunk_x["vss"] - SUPPLY, trunk_x["vddd"] + SUPPLY
    for net_name in CHANNEL:
        if not taps[net_name]:
            raise StageError(f"the channel's {net_name} reaches nothing")
    for net_name in CHANNEL:
        xs = taps[net_name]
        # the two halves' inputs and outputs run the same length, so that they carry equal wiring
        partner = PARTNERS.get(net_name)
        span = xs + (taps[partner] if partner else [])
        low, high = min(span), max(span)
        if net_name in SIDE_PORTS[-1]:
            low = left_edge
        if net_name in SIDE_PORTS[1]:
            high = right_edge
        run = wires.horizontal("met2", track[net_name], low - WIRE // 2, high + WIRE // 2, width[net_name])
        lane_xs = {lanes[(side, net_name)] for side in LANES if (side, net_name) in lanes}
        for x in xs:
            # a lane lands across its whole width, a column across its own
            wires.via2(x, track[net_name], width[net_name] if x in lane_xs else WIRE, width[net_name])
        if net_name in SIDE_PORTS[-1]:
            terminals[net_name] = ("met2", db.Box(run.left, run.bottom, run.left + 2 * WIRE, run.top))
        if net_name in SIDE_PORTS[1]:
            terminals[net_name] = ("met2", db.Box(run.right - 2 * WIRE, run.bottom, run.right, run.top))

    # -----------------------------------------------------------------------
    # Supplies: vss trunk on the left, vddd trunk on the right, a met4 strap along each region's rails
    # -----------------------------------------------------------------------
    straps = {"vss": [], "vddd": []}

    def strap_to_trunk(net_name, y, reach):
        """A strap at y from its trunk to x = reach."""
        straps[net_name].append(y)
        return wires.horizontal("met4", y, trunk_x[net_name], reach, SUPPLY)

    # OTA: its vss strap out to the trunk, its vddd strap out under its lower vss strap on met3
    _, box = amp.terminal("vss")
    strap_to_trunk("vss", box.center().y, box.right)
    _, box = amp.terminal("vddd")
    escape = box.left + 2 * SUPPLY
    below = amp.extent.bottom - 2 * SUPPLY
    wires.via3(escape, box.center().y)
    wires.column("vddd", escape, box.center().y, below)
    wires.via3(escape, below)
    strap_to_trunk("vddd", below, escape)

    # the switch row's rails, each switch tied at its first gate's ring
    row = list(switches.values()) + [short]
    rails = {}
    for net_name in ("vss", "vddd"):
        ys = {part.terminal(net_name)[1].center().y for part in row}
        if len(ys) != 1:
            raise StageError(f"the switch row's {net_name} rails lie at different heights")
        y = snap(ys.pop())
        rails[net_name] = y
        for part in row:
            wires.stack(part.tie(net_name).x, y)
        reach = row_right if net_name == "vss" else row_left
        strap_to_trunk(net_name, y, reach)

    # the array's vss buses, which tie its dummies, up to the row's vss strap
    metal3 = db.Region(array.cell.begin_shapes_rec(canvas.index("met3"))).merged().transformed(cap.trans)
    middle = (cap.extent.bottom + cap.extent.top) // 2
    for side, x in vss_x.items():
        found = [polygon.bbox() for polygon in metal3.each() if polygon.bbox().contains(db.Point(x, middle))]
        if len(found) != 1 or found[0].width() >= found[0].height():
            raise StageError(f"no vss bus of the array at x = {x} nm")
        bus = found[0]
        wires.column("vss", bus.center().x, bus.top - WIRE, rails["vss"] + WIRE, bus.width())
        wires.via3(snap(bus.center().x), rails["vss"])

    # the top-plate switches from the row's straps, on met3 lanes in the gap between each half's switches
    for side, half, instance in ((-1, "p", "xtopp"), (1, "n", "xtopn")):
        near, far = switches[f"xsws{half}"].extent, switches[f"xswf{half}"].extent
        middle = (near.left + far.right) // 2 if side < 0 else (near.right + far.left) // 2
        part = tops[instance]
        for offset, net_name in ((side * LANE // 2, "vss"), (-side * LANE // 2, "vddd")):
            x = snap(middle + offset)
            point = part.tie(net_name)
            wires.via3(x, rails[net_name])
            wires.column(net_name, x, point.y - WIRE // 2, rails[net_name])
            wires.stack(point.x, point.y, "met3")
            wires.horizontal("met3", snap(point.y), x, point.x)

    # control logic: rails carried out past its ends to a stack each
    for net_name in ("vss", "vddd"):
        _, rail = logic_part.terminal(net_name)
        y = snap(rail.center().y)
        for x in (rail.left - 2 * LANE, rail.right + 2 * LANE):
            wires.horizontal("met2", y, rail.left if x < rail.left else rail.right, x)
            wires.stack(x, y)
        reach = rail.right + 2 * LANE if net_name == "vss" else rail.left - 2 * LANE
        strap_to_trunk(net_name, y, reach)

    for net_name, x in trunk_x.items():
        ys = straps[net_name]
        trunk = wires.vertical("met4", x, min(ys) - SUPPLY // 2, max(ys) + SUPPLY // 2, SUPPLY)
        terminals[net_name] = ("met4", db.Box(trunk.left, trunk.top - 2 * SUPPLY, trunk.right, trunk.top))
    _, box = amp.terminal("vdda")
    terminals["vdda"] = ("met4", box)

    if labels:
        for net_name, (metal, box) in terminals.items():
            canvas.pin(metal, net_name, box)
    outline = canvas.cell.bbox()
    return mos.Drawn(library.layout, canvas.cell, terminals, outline, outline)
