# ---------------------------------------------------------------------------
# ota.py  Folded-cascode OTA with its bias network and CMFB
# ---------------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db

from .. import cells
from ..schematic import circuits
from . import draw, mos, rows, tgate

STRAP      = tgate.STRAP    # met3 column width
PITCH      = 700            # met3 column pitch
WELL_GAP   = 2700           # ring to ring between wells of two nets
TYPE_GAP   = 1400           # ring to ring between nfets and pfets
CORRIDOR   = 9000           # from the axis to the inner edge of the CMFB capacitors
CAP_GAP    = 1200           # between two capacitors of one row
CAP_CLEAR  = 1340           # capm to unrelated met3, from Magic's rules
SUPPLY     = 1600           # met4 supply strap
EDGE       = 2000           # from the outermost ring to the side supply straps
# lanes from the axis out; the supply lanes run the core's height and part the inputs from the outputs
LANES      = (("foldp", "foldn"), ("outp", "outn"), ("topp", "topn"), ("vss", "vss"), ("inp", "inn"),
              ("vdda", "vdda"))
CAPACITORS = ("CS", "CR")                   # from the axis outwards
SWITCHES   = ("xs2", "xr2", "xr1", "xs1")     # from the axis outwards
CHANNEL    = ("phi2", "phi1", "vcmo", "rtn", "rbn", "sensen", "vbn", "sensep", "rbp", "rtp", "cmfb")
CORE_PINS  = ("inp", "inn", "outp", "outn", "ibias", "vcmi")
EDGE_PINS  = ("vcmo", "sensep", "sensen", "phi1", "phi2", "cmfb")


class OtaError(ValueError):
    pass


@dataclasses.dataclass(eq=False)
class Ota:
    """The folded-cascode OTA of a sizing result."""

    design: dict

    def netlist(self):
        return circuits.cells_of(self.design)["fdota"]

    def gate(self, kit="sky130A"):
        return cells.switches(self.design, kit)["tgcm"]


@dataclasses.dataclass(frozen=True)
class RowPlan:
    name: str
    sequence: tuple
    above: tuple
    below: tuple
    bars: tuple        # (side, gate net)
    bulk: str
    centre: tuple = None
    guard: str = None


@dataclasses.dataclass
class Column:
    net: str
    x: int
    bottom: int
    top: int


# ---------------------------------------------------------------------------
# Devices and rows
# ---------------------------------------------------------------------------

def devices(cell):
    """Every transistor of the OTA's netlist as a row device."""
    found = {}
    for instance in cell.instances:
        if instance.symbol not in (circuits.NFET, circuits.PFET):
            continue
        pins, params = instance.pins, instance.params
        kind = "n" if instance.symbol == circuits.NFET else "p"
        found[instance.name] = rows.Device(instance.name, kind, pins["D"], pins["G"], pins["S"], pins["B"],
                                           float(params["W"]), float(params["L"]), int(params["mult"]))
    return found


def split(count, parts):
    """count as parts whole numbers that differ by one at most, the larger first."""
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def plan(found):
    """The rows of each group, top to bottom: pfets on vdda, the input pair, its bias copies, the nfets."""
    count = lambda name: found[name].fingers if name in found else 0
    block = lambda name, share=None: [name] * (count(name) if share is None else share)
    pair = lambda stem, share=None, run=2, first="p": rows.interleave(
        f"{stem}{first}", f"{stem}{'n' if first == 'p' else 'p'}", count(f"{stem}p") if share is None else share, run)

    sources = block("MRPS") + block("MCNS") + pair("MPS") + block("MFPS")
    cascodes = block("MRPK") + block("MCNK") + pair("MPK") + block("MFPK") + block("MBCP")
    tail = block("MRT") + block("MTAIL") + block("MFT")
    upper = [
        RowPlan("mps", tuple(sources), ("~vdda", "topp", "topn", "~vdda"), ("vdda", "rps", "cns", "fps"),
                (("above", "vbp"),), "vdda", ("MPSp", "MPSn")),
        RowPlan("mpk", tuple(cascodes), ("~vdda", "topp", "topn", "vdda", "rps", "cns", "fps"),
                ("~vdda", "outp", "outn", "~vdda", "vbp", "vcasn", "vbn", "vcasp"), (("above", "vcasp"),), "vdda",
                ("MPKp", "MPKn")),
        RowPlan("mtail", tuple(tail), ("tail",), ("vdda", "rt", "ft"), (("above", "vbtail"),), "vdda", ("MTAIL",)),
    ]

    first, second = split(count("MINp"), 2)
    pair_rows = [
        RowPlan("in1", tuple(pair("MIN", first)), ("foldp", "foldn"), ("tail",),
                (("above", "inp"), ("below", "inn")), "tail", guard="tail"),
        RowPlan("in2", tuple(pair("MIN", second, first="n")), ("foldn", "foldp"), ("tail",),
                (("above", "inn"), ("below", "inp")), "tail", guard="tail"),
    ]
    copies = [
        RowPlan("ri", tuple(block("MRI")), ("vbtail",), ("rt",), (("above", "vcmi"),), "rt"),
        RowPlan("fi", tuple(block("MFI")), ("vbn",), ("ft",), (("above", "vcmi"),), "ft"),
    ]

    low, high = split(count("MRNS"), 2)
    sinks = block("MBT") + block("MBK") + block("MBREF") + block("MBP")
    nsrc = block("MRNS", low) + pair("MNC") + (pair("MNS") if "MNSp" in found else []) + block("MRNS", high)
    lower = [
        RowPlan("bias", tuple(sinks), ("vbtail", "vcasp", "ibias", "vbp"), ("vss",), (("above", "ibias"),), "vss"),
        RowPlan("mnc", tuple(nsrc), ("~vss", "foldp", "foldn", "~vss", "rn"), ("vss",),
                (("above", "cmfb"), ("below", "vbn")), "vss", ("MNCp", "MNCn")),
    ]
    for index, share in enumerate(split(count("MNKp"), 4)):
        order = ("p", "n") if index % 2 == 0 else ("n", "p")
        lower.append(RowPlan(f"mnk{index + 1}", tuple(pair("MNK", share, 4, order[0])),
                             tuple(f"fold{half}" for half in order), tuple(f"out{half}" for half in order),
                             (("above", "vcasn"),), "vss"))
    cascode_n = split(count("MBCN"), 2)
    lower.append(RowPlan("mrnk", tuple(block("MBCN", cascode_n[0]) + block("MRNK") + block("MBCN", cascode_n[1])),
                         ("vbn", "vcasn"), ("rn", "vss"), (("above", "vcasn"),), "vss", ("MRNK",)))

    planned = [name for group in (upper, pair_rows, copies, lower) for row in group for name in row.sequence]
    for name, device in found.items():
        if planned.count(name) != device.fingers:
            raise OtaError(f"{name} has {device.fingers} fingers but the rows place {planned.count(name)}")
    return upper, pair_rows, copies, lower


def draw_rows(layout, prefix, plans, found, kit, half_width=0):
    return [rows.draw_row(layout, f"{prefix}_{row.name}", list(row.sequence), found, row.above, row.below,
                          dict(row.bars), row.bulk, kit, half_width, row.centre, row.guard) for row in plans]


def half_width(drawn):
    return max(max(-row.ring.left, row.ring.right) for row in drawn)


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

class Columns:
    """met3 columns, each net on its own x, kept clear of every other net's column that it runs beside."""

    def __init__(self, canvas):
        self.canvas, self.placed = canvas, []

    def free(self, net, x, bottom, top):
        space = STRAP + self.canvas.rules.m3_space
        for other in self.placed:
            if other.net != net and abs(other.x - x) < space and bottom < other.top + space and top > other.bottom - space:
                return False
        return True

    def add(self, net, x, bottom, top):
        self.placed.append(Column(net, x, bottom, top))
        return self.canvas.box("met3", x - STRAP // 2, bottom, x + STRAP // 2, top)

    def find(self, net, low, high, bottom, top, keep_out=0):
        """The free x nearest the middle of low..high and at least keep_out from the axis."""
        middle = (low + high) // 2
        steps = range(0, max(high - low, 0) // 2 + 100, 100)
        for step in steps:
            for x in (middle - step, middle + step):
                x -= x % 5
                if low <= x <= high and abs(x) >= keep_out and self.free(net, x, bottom, top):
                    return x
        raise OtaError(f"no room for a column of {net} between x = {low} and {high} nm")


def reaches(box, x):
    return box.left + STRAP <= x <= box.right - STRAP


def _connected(net, columns, boxes):
    """Refuse a net whose columns do not all meet through the buses that they land on."""
    groups = [{index} for index in range(len(columns))]
    for box in boxes:
        landed = {index for index, column in enumerate(columns)
                  if reaches(box, column.center().x) and column.bottom <= box.bottom and box.top <= column.top}
        joined = [group for group in groups if group & landed]
        groups = [group for group in groups if not group & landed] + [set().union(*joined)] if joined else groups
    if len(groups) > 1:
        raise OtaError(f"the columns of {net} do not meet on a bus")


# ---------------------------------------------------------------------------
# Via stacks
# ---------------------------------------------------------------------------

def stack(canvas, x, y, top):
    """Vias from a met1 ring up to met3 or met4 at (x, y), narrow across y to keep within the ring's width."""
    half = mos.BUS // 2
    canvas.via1(db.Box(x - half, y - half, x + half, y + half), narrow="y")
    canvas.via2(db.Box(x - half, y - half, x + half, y + half))
    if top == "met4":
        via3(canvas, x, y)


def via3(canvas, x, y):
    r = canvas.rules
    x, y = x - x % 5, y - y % 5
    half = r.via3_size // 2
    canvas.box("via3", x - half, y - half, x + half, y + half)
    # long enough for met3's least area where the pad stands alone, and no wider than a column
    canvas.box("met3", x - STRAP // 2, y - 3 * STRAP // 4, x + STRAP // 2, y + 3 * STRAP // 4)
    metal4 = half + max(r.m4_via3, 85)
    canvas.box("met4", x - metal4, y - metal4, x + metal4, y + metal4)


# ---------------------------------------------------------------------------
# CMFB capacitors
# ---------------------------------------------------------------------------

def capacitor(canvas, units, side, left, bottom):
    """units MiM units in a line on one met3 plate, their top plates joined on met4: (plate, top strap)."""
    r = canvas.rules
    step = side + CAP_GAP
    for index in range(units):
        x = left + r.capm_met3 + index * step
        capm = canvas.box("capm", x, bottom + r.capm_met3, x + side, bottom + r.capm_met3 + side)
        inner = capm.enlarged(-r.capm_via3, -r.capm_via3)
        canvas.cuts("via3", inner, r.via3_size, r.via3_space)
    width = units * side + (units - 1) * CAP_GAP + 2 * r.capm_met3
    plate = canvas.box("met3", left, bottom, left + width, bottom + side + 2 * r.capm_met3)
    top = canvas.box("met4", left + r.capm_met3, bottom + r.capm_met3, left + width - r.capm_met3,
                     bottom + r.capm_met3 + side)
    return plate, top


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

def place_rows(canvas, library, name, found):
    """The rows of every group placed top to bottom on the axis x = 0, each group at its widest row's width,
    and the input pair's copies to its right: the groups and [(row, trans)]."""
    groups = plan(found)
    scratch = draw.new_layout()
    widths = [half_width(draw_rows(scratch, "trial", group, found, library.kit)) for group in groups]
    upper, pair_rows, copies, lower = [draw_rows(library.layout, name, group, found, library.kit, width)
                                       for group, width in zip(groups, widths)]
    placed = []

    def stacked(drawn, top):
        for row in drawn:
            trans = db.Trans(0, top - row.ring.top)
            canvas.place(row.cell, trans.disp.x, trans.disp.y)
            placed.append((row, trans))
            top = (trans * row.ring).bottom
        return top

    top = stacked(upper, 0) - WELL_GAP
    stacked(pair_rows, top)
    # the copies of the input pair stand beside it, each in its own well, their tops level with its top
    x = max((trans * row.ring).right for row, trans in placed[-len(pair_rows):]) + WELL_GAP
    for row in copies:
        trans = db.Trans(x - row.ring.left, top - row.ring.top)
        canvas.place(row.cell, trans.disp.x, trans.disp.y)
        placed.append((row, trans))
        x = (trans * row.ring).right + WELL_GAP
    y = min((trans * row.ring).bottom for row, trans in placed[len(upper):]) - TYPE_GAP
    stacked(lower, y)
    return upper, pair_rows, copies, lower, placed


def draw_fdota(library, name, ota, labels=True):
    canvas = draw.Canvas(library.layout, name, library.kit)
    r = canvas.rules
    netlist = ota.netlist()
    found = devices(netlist)

    upper, pair_rows, copies, lower, placed = place_rows(canvas, library, name, found)
    core_area = db.Box()
    for row, trans in placed:
        core_area += trans * row.extent
    canvas.box("hvi", *draw.corners(core_area))
    core_bottom = min((trans * row.ring).bottom for row, trans in placed)

    # -----------------------------------------------------------------------
    # CMFB: capacitors, channel and switches, below the core
    # -----------------------------------------------------------------------
    # the schematic holds one instance a unit (CSp1, CSp2, ...), drawn as one row of units a capacitor
    mims = {}
    for instance in netlist.instances:
        if instance.symbol == circuits.MIM:
            found = re.fullmatch(r"(C[SR][pn])\d+", instance.name)
            if found is None or int(instance.params["MF"]) != 1:
                raise OtaError(f"{instance.name} is not one unit of CS or CR of a half")
            mims.setdefault(found.group(1), []).append(instance)
    gates = {instance.name: instance.pins for instance in netlist.instances if instance.symbol == "tgcm.sym"}
    names = {f"{stem}{half}" for half in "pn" for stem in CAPACITORS}
    if set(mims) != names or set(gates) != {f"{stem}{half}" for half in "pn" for stem in SWITCHES}:
        raise OtaError(f"the CMFB draws {', '.join(sorted(names))} and the switches "
                       f"{', '.join(SWITCHES)} of each half, not {', '.join(sorted(set(mims) | set(gates)))}")
    for name, units in mims.items():
        if len({(unit.pins["c0"], unit.pins["c1"], unit.params["W"]) for unit in units}) != 1:
            raise OtaError(f"the units of {name} differ in plates or size")
    side = round(float(mims["CSp"][0].params["W"]) * 1000)
    plate_height = side + 2 * r.capm_met3
    cap_bottom = core_bottom - 1500 - plate_height
    caps = {}
    for half, sign in (("p", -1), ("n", 1)):
        x = CORRIDOR
        for stem in CAPACITORS:
            mim = mims[f"{stem}{half}"][0]
            units = len(mims[f"{stem}{half}"])
            width = units * side + (units - 1) * CAP_GAP + 2 * r.capm_met3
            start = x if sign > 0 else -x - width
            plate, top = capacitor(canvas, units, side, start, cap_bottom)
            caps[f"{stem}{half}"] = (plate, top, mim.pins["c0"], mim.pins["c1"])
            x += width + 2 * CAP_CLEAR

    gate = tgate.draw_tgate(library, "tgcm", ota.gate(library.kit))
    step = gate.ring.width()
    pad_y = cap_bottom - CAP_CLEAR - 2 * STRAP
    channel_top = pad_y - 600
    channel = {}
    for index, net in enumerate(reversed(CHANNEL)):
        top = channel_top - index * rows.BUS_STEP
        channel[net] = db.Box(0, top - rows.BUS, 0, top)
    channel_bottom = min(box.bottom for box in channel.values())
    gate_top = channel_bottom - 800
    switches = []
    for half, sign in (("p", -1), ("n", 1)):
        for index, instance in enumerate(SWITCHES):
            if sign < 0:
                trans = db.Trans(-(index + 1) * step - gate.ring.left, gate_top - gate.extent.top)
            else:
                trans = db.Trans(db.Trans.M90, index * step + gate.ring.right, gate_top - gate.extent.top)
            canvas.cell.insert(db.CellInstArray(gate.cell.cell_index(), trans))
            nets = {pin: gates[f"{instance}{half}"][pin] for pin in ("a", "b", "en")}
            switches.append((tgate.Placed(gate, trans), nets))
    extent = db.Box()
    for part, _ in switches:
        extent += part.extent
    for plate, top, _, _ in caps.values():
        extent += plate
    span = max(-extent.left, extent.right, half_width_of(placed)) + 1000
    for net in channel:
        box = channel[net]
        channel[net] = canvas.box("met2", -span, box.bottom, span, box.top)

    columns = Columns(canvas)

    # switch terminals up to their channel bus
    for part, nets in switches:
        for terminal, net in nets.items():
            _, strap = part.terminal(terminal)
            x = strap.center().x
            bus = channel[net]
            columns.add(net, x, strap.bottom, bus.top)
            tgate.drop(canvas, x, bus)

    # capacitor plates down to their channel bus
    for plate, top, top_net, bottom_net in caps.values():
        bus = channel[bottom_net]
        x = columns.find(bottom_net, plate.left + STRAP, plate.right - STRAP, bus.bottom, plate.bottom)
        columns.add(bottom_net, x, bus.bottom, plate.bottom + STRAP)
        tgate.drop(canvas, x, bus)
        bus = channel[top_net]
        x = columns.find(top_net, top.left + STRAP, top.right - STRAP, bus.bottom, pad_y + STRAP)
        canvas.box("met4", x - STRAP // 2, pad_y - STRAP // 2, x + STRAP // 2, top.bottom + STRAP)
        via3(canvas, x, pad_y)
        columns.add(top_net, x, bus.bottom, pad_y + STRAP // 2)
        tgate.drop(canvas, x, bus)

    # -----------------------------------------------------------------------
    # Core columns
    # -----------------------------------------------------------------------
    boxes, ties = {}, {}
    for row, trans in placed:
        for net, shapes in row.terminals.items():
            boxes.setdefault(net, []).extend(trans * box for box in shapes)
        ring = trans * row.ring
        ties.setdefault(row.bulk, []).append(ring)
    # the copies' shared gate is bridged across the gap between their wells
    (left_row, left_trans), (right_row, right_trans) = placed[len(upper) + len(pair_rows):][:2]
    for net in set(left_row.terminals) & set(right_row.terminals):
        ours = [box for box in boxes[net] if box not in [left_trans * shape for shape in left_row.terminals[net]]
                + [right_trans * shape for shape in right_row.terminals[net]]]
        near = left_trans * left_row.terminals[net][0]
        far = right_trans * right_row.terminals[net][0]
        if (near.bottom, near.top) != (far.bottom, far.top):
            raise OtaError(f"{net} of {left_row.cell.name} and {right_row.cell.name} lie at different heights")
        boxes[net] = ours + [canvas.box("met2", near.left, near.bottom, far.right, near.top)]
    for net in ("vbn", "cmfb"):
        boxes[net].append(db.Box(-CORRIDOR + CAP_CLEAR + STRAP, channel[net].bottom,
                                 CORRIDOR - CAP_CLEAR - STRAP, channel[net].top))
    width = mos.ring_width(r)
    core_top = max((trans * row.ring).top for row, trans in placed)
    targets = {net: list(shapes) for net, shapes in boxes.items()}
    # a ring is tied where a column crosses its bottom side, clear of the corners
    for net, rings in ties.items():
        targets.setdefault(net, []).extend(db.Box(ring.left + 1500 - STRAP, ring.bottom, ring.right - 1500 + STRAP,
                                                  ring.bottom + width) for ring in rings)
    core_columns = {}

    def serve(net, x, bottom, top):
        column = columns.add(net, x, bottom, top)
        core_columns.setdefault(net, []).append(column)
        served = [box for box in targets[net] if reaches(box, x) and bottom <= box.bottom and box.top <= top]
        for box in served:
            if box.height() == width:
                stack(canvas, x, box.center().y, "met3")
            else:
                tgate.drop(canvas, x, box)
        return served

    # pairs mirrored in the middle, each half on its own side, the supplies as shields
    core = min((trans * row.ring).bottom for row, trans in placed), core_top
    lanes = iter(range(PITCH // 2, 10 ** 9, PITCH))
    for first, second in LANES:
        x = next(lanes)
        if first == second:
            bottom, top = core
        else:
            shared = targets[first] + targets[second]
            bottom, top = min(box.bottom for box in shared), max(box.top for box in shared)
        for net, sign in ((first, -1), (second, 1)):
            missed = [box for box in targets[net] if first != second and not reaches(box, sign * x)]
            if missed or not columns.free(net, sign * x, bottom, top):
                raise OtaError(f"the lane of {net} at x = {sign * x} nm is blocked")
            serve(net, sign * x, bottom, top)
    keep_out = next(lanes) - PITCH // 2

    # every other net on as few columns as reach all its buses, narrowest first
    def narrowness(net):
        return min(box.width() for box in targets[net])

    for net in sorted(set(targets) - set(core_columns), key=lambda net: (narrowness(net), net)):
        pending = list(targets[net])
        while pending:
            pending.sort(key=lambda box: (box.width(), box.bottom))
            low, high = pending[0].left + STRAP, pending[0].right - STRAP
            wider = [box for box in targets[net] if box.left + STRAP <= low and high <= box.right - STRAP]
            bottom, top = min(box.bottom for box in wider), max(box.top for box in wider)
            # a column that only meets one bus still carries a whole pin
            top = max(top, bottom + 3 * STRAP)
            x = columns.find(net, low, high, bottom, top, keep_out=keep_out)
            served = serve(net, x, bottom, top)
            pending = [box for box in pending if box not in served]
        _connected(net, core_columns[net], targets[net])

    # ports carried up to the top edge where their lane is free, else raised onto met4 where they stop
    raised = {}
    for net in CORE_PINS:
        column = core_columns[net][0]
        x = column.center().x
        if columns.free(net, x, column.top, core_area.top):
            core_columns[net][0] = columns.add(net, x, column.bottom, core_area.top)
        else:
            y = column.top - STRAP
            y -= y % 5
            via3(canvas, x, y)
            raised[net] = canvas.box("met4", x - STRAP, y - STRAP, x + STRAP, y + STRAP)

    # -----------------------------------------------------------------------
    # Supplies on met4
    # -----------------------------------------------------------------------
    reach = span + EDGE
    straps = {}
    for net, rows_of in (("vdda", upper), ("vss", lower[-1:])):
        row = rows_of[-1] if net == "vdda" else rows_of[0]
        trans = dict((id(part), t) for part, t in placed)[id(row)]
        y = (trans * row.ring).center().y
        y -= y % 5
        straps[net] = canvas.box("met4", -reach, y - SUPPLY // 2, reach, y + SUPPLY // 2)
        for column in core_columns[net]:
            via3(canvas, column.center().x, y)

    _, vss_ring = switches[0][0].terminal("vss")
    _, vddd_ring = switches[0][0].terminal("vddd")
    y_vss, y_vddd = vss_ring.center().y, vddd_ring.center().y
    low_vss = canvas.box("met4", -reach, y_vss - SUPPLY // 2, reach, y_vss + SUPPLY // 2)
    straps["vddd"] = canvas.box("met4", extent.left, y_vddd - SUPPLY // 2, extent.right, y_vddd + SUPPLY // 2)
    for part, _ in switches:
        for net, y in (("vss", y_vss), ("vddd", y_vddd)):
            stack(canvas, part.tie(net).x, y, "met4")
    vss_top = straps["vss"].top
    for sign in (-1, 1):
        x = sign * (reach - SUPPLY // 2)
        canvas.box("met4", x - SUPPLY // 2, low_vss.bottom, x + SUPPLY // 2, vss_top)

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------
    terminals = {}
    for net in CORE_PINS:
        column = core_columns[net][0]
        terminals[net] = ("met3", db.Box(column.left, column.top - 2 * STRAP, column.right, column.top))
        if net in raised:
            terminals[net] = ("met4", raised[net])
            if any(raised[net].overlaps(strap) for strap in straps.values()):
                raise OtaError(f"the met4 pin of {net} lands on a supply strap")
    for net in EDGE_PINS:
        box = channel[net]
        terminals[net] = ("met2", db.Box(box.left, box.bottom, box.left + 2 * STRAP, box.top))
    for net in ("vdda", "vss", "vddd"):
        box = straps[net]
        terminals[net] = ("met4", db.Box(box.left, box.bottom, box.left + SUPPLY, box.top))
    if labels:
        for net, (metal, box) in terminals.items():
            canvas.pin(metal, net, box)
    outline = canvas.cell.bbox()
    return mos.Drawn(library.layout, canvas.cell, terminals, outline, outline)


def half_width_of(placed):
    return max(max(-(trans * row.extent).left, (trans * row.extent).right) for row, trans in placed)
