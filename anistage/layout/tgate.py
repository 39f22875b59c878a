# ---------------------------------------------------------------------------
# tgate.py  Transmission gates with drivers, and the swap-switch set
# ---------------------------------------------------------------------------

import klayout.db as db

from . import draw, mos as mos_layout

STRAP = 400     # met3 strap width, and the via2 landing on a met2 bus
ROW_GAP = 2400  # between the nfet and pfet rings: well spacing plus two met2 jumpers


# ---------------------------------------------------------------------------
# Library of drawn cells
# ---------------------------------------------------------------------------

class Library:
    """One layout holding each drawn cell once, keyed by its parameters."""

    def __init__(self, kit="sky130A"):
        self.layout, self.kit, self.drawn = draw.new_layout(), kit, {}

    def mos(self, mos):
        key = ("mos", mos)
        if key not in self.drawn:
            name = f"{mos.kind}fet_w{mos.finger_w:g}_l{mos.l:g}_f{mos.fingers}".replace(".", "p")
            name += "" if mos.dummies else "_plain"
            self.drawn[key] = mos_layout.draw_mos(self.layout, name, mos, labels=False)
        return self.drawn[key]


class Placed:
    """A drawn child and the transformation that put it in its parent."""

    def __init__(self, drawn, trans):
        self.drawn, self.trans = drawn, trans

    def terminal(self, net):
        metal, box = self.drawn.terminals[net]
        return metal, self.trans * box

    def tie(self, net):
        """Where a rail of a gate's ring takes a via stack: on the driver's side, clear of the enable strap above
        it and of the ring's corner."""
        local = self.drawn.terminals[net][1]
        return self.trans * db.Point(local.left + 1000, local.center().y)

    @property
    def ring(self):
        return self.trans * self.drawn.ring

    @property
    def extent(self):
        return self.trans * self.drawn.extent


# ---------------------------------------------------------------------------
# Routing helpers
# ---------------------------------------------------------------------------

def drop(canvas, x, box):
    """A via2 landing on a met2 box at x, centred on it in y."""
    y = box.center().y
    return canvas.via2(db.Box(x - STRAP // 2, y - STRAP // 2, x + STRAP // 2, y + STRAP // 2))


def strap(canvas, x, *boxes):
    """A met3 strap at x joining met2 boxes through via2 landings.

    A box that ends short of x is carried on to the landing in met2, as the buses of a one-finger device are.
    """
    pads = [drop(canvas, x, box) for box in boxes]
    for box, pad in zip(boxes, pads):
        if not box.left <= x <= box.right:
            canvas.box("met2", min(box.left, pad.left), box.bottom, max(box.right, pad.right), box.top)
    top = max(pad.top for pad in pads)
    bottom = min(pad.bottom for pad in pads)
    return canvas.box("met3", x - STRAP // 2, bottom, x + STRAP // 2, top)


def jumper(canvas, y, x0, x1):
    """A met2 run at y between two strap positions."""
    half = STRAP // 2
    return canvas.box("met2", min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)


def tie(canvas, placed, net):
    """Join a device terminal bus to the left side of its own ring, on via1."""
    _, bus = placed.terminal(net)
    ring = placed.ring
    width = mos_layout.ring_width(canvas.rules)
    x = ring.left + width // 2
    y = bus.center().y
    canvas.box("met2", x, bus.bottom, bus.left, bus.top)
    half = mos_layout.BUS // 2
    canvas.via1(db.Box(x - half, y - half, x + half, y + half), narrow="x")


def abut(left, right_drawn, canvas, y_bottom):
    """Place right_drawn with its ring against the right side of left's ring, ring bottoms level.

    The rings touch but do not overlap, so that their contact rows stay apart.
    """
    x = left.ring.right - right_drawn.ring.left
    y = y_bottom - right_drawn.ring.bottom
    return Placed(right_drawn, canvas.place(right_drawn.cell, x, y))


# ---------------------------------------------------------------------------
# Transmission gate
# ---------------------------------------------------------------------------

def draw_tgate(library, name, gate, labels=True):
    """Driver inverter on the left, switch on the right, nfets below and pfets above."""
    canvas = draw.Canvas(library.layout, name, library.kit)
    inv_n = Placed(library.mos(gate.driver.n), None)
    inv_n.trans = canvas.place(inv_n.drawn.cell)
    switch_n = abut(inv_n, library.mos(gate.n), canvas, inv_n.ring.bottom)

    row = max(inv_n.ring.top, switch_n.ring.top) + ROW_GAP
    drawn_p = library.mos(gate.driver.p)
    inv_p = Placed(drawn_p, canvas.place(drawn_p.cell, inv_n.ring.left - drawn_p.ring.left, row - drawn_p.ring.bottom))
    switch_p = abut(inv_p, library.mos(gate.p), canvas, row)

    # supplies
    tie(canvas, inv_n, "s")
    tie(canvas, inv_p, "s")

    # signal straps in the switch column
    gate_bar = switch_n.terminal("g")[1]
    x_gate = gate_bar.left + STRAP // 2
    x_a = x_gate + STRAP + 2 * canvas.rules.m3_space
    x_b = x_a + STRAP + canvas.rules.m3_space
    a = strap(canvas, x_a, switch_n.terminal("d")[1], switch_p.terminal("d")[1])
    b = strap(canvas, x_b, switch_n.terminal("s")[1], switch_p.terminal("s")[1])

    # driver straps and jumpers across the row gap
    low = max(inv_n.ring.top, switch_n.ring.top)
    y_en = low + ROW_GAP // 3
    y_enb = low + 2 * ROW_GAP // 3
    inv_gate = inv_n.terminal("g")[1]
    x_en = inv_gate.center().x
    x_enb = inv_n.terminal("d")[1].right - STRAP // 2 - canvas.rules.m3_space // 2
    en_run = jumper(canvas, y_en, x_en, x_gate)
    enb_run = jumper(canvas, y_enb, x_enb, x_gate)
    en = strap(canvas, x_en, inv_gate, inv_p.terminal("g")[1], en_run)
    strap(canvas, x_enb, inv_n.terminal("d")[1], inv_p.terminal("d")[1], enb_run)
    strap(canvas, x_gate, gate_bar, en_run)
    strap(canvas, x_gate, enb_run, switch_p.terminal("g")[1])

    # thick oxide over the whole cell, so that no gap between rows breaks hvi spacing
    extent = db.Box()
    for part in (inv_n, switch_n, inv_p, switch_p):
        extent += part.extent
    canvas.box("hvi", *draw.corners(extent))

    terminals = {"a": ("met3", a), "b": ("met3", b), "en": ("met3", en),
                 "vss": ("met1", inv_n.terminal("b")[1]), "vddd": ("met1", inv_p.terminal("b")[1])}
    if labels:
        for net, (metal, box) in terminals.items():
            canvas.pin(metal, net, box)
    rings = db.Box(inv_n.ring.left, inv_n.ring.bottom, switch_p.ring.right, max(inv_p.ring.top, switch_p.ring.top))
    return mos_layout.Drawn(library.layout, canvas.cell, terminals, rings, extent)


# ---------------------------------------------------------------------------
# Swap-switch set
# ---------------------------------------------------------------------------

def draw_swapsw(library, name, switch, labels=True):
    """One gate a throw, side by side with abutting rings, their b sides joined on a met2 plate bus below."""
    canvas = draw.Canvas(library.layout, name, library.kit)
    gate = draw_tgate(library, f"{name}_gate", switch.gate, labels=False)
    step = gate.ring.width()
    placed = [Placed(gate, canvas.place(gate.cell, index * step, 0)) for index in range(len(switch.throws))]

    plate_y = gate.ring.bottom - canvas.rules.m2_space - STRAP
    plates = []
    for part in placed:
        _, b = part.terminal("b")
        x = b.center().x
        pad = drop(canvas, x, db.Box(x - STRAP // 2, plate_y - STRAP // 2, x + STRAP // 2, plate_y + STRAP // 2))
        canvas.box("met3", b.left, pad.bottom, b.right, b.top)
        plates.append(x)
    plate = jumper(canvas, plate_y, plates[0], plates[-1])

    extent = db.Box()
    for part in placed:
        extent += part.extent
    extent += plate
    canvas.box("hvi", *draw.corners(extent))

    terminals = {"plate": ("met2", plate), "vss": placed[0].terminal("vss"), "vddd": placed[0].terminal("vddd")}
    for throw, part in zip(switch.throws, placed):
        terminals[throw] = part.terminal("a")
        terminals[f"en_{throw}"] = part.terminal("en")
    if labels:
        for net, (metal, box) in terminals.items():
            canvas.pin(metal, net, box)
    rings = db.Box(placed[0].ring.left, placed[0].ring.bottom, placed[-1].ring.right, placed[-1].ring.top)
    return mos_layout.Drawn(library.layout, canvas.cell, terminals, rings, extent)
