# ---------------------------------------------------------------------------
# rows.py  Interleaved rows of thick-oxide fingers in a tap ring
# ---------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import draw, mos, tech

BUS         = mos.BUS
BUS_STEP    = mos.BUS + 140    # met2 bus pitch, width and spacing
BREAK       = 600              # between diffusion islands
CLEAR       = mos.CLEAR
SHIELD      = "~"              # leads the name of a bus that no strip reaches
GUARD_SPACE = 300              # from a bar's met2 to its guard bus


class RowError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor of a netlist, drawn as fingers of one width: w and l in um."""

    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    fingers: int


@dataclasses.dataclass(frozen=True)
class Finger:
    """A drawn gate: device None for a dummy. x is its left edge, all lengths in nm."""

    device: str
    x: int
    l: int
    w: int
    left: str
    right: str


@dataclasses.dataclass
class Row:
    layout: db.Layout
    cell: db.Cell
    terminals: dict     # net: [met2 box]
    ring: db.Box
    extent: db.Box
    fingers: list
    bulk: str
    kind: str


# ---------------------------------------------------------------------------
# Finger patterns
# ---------------------------------------------------------------------------

def interleave(first, second, count, run=2):
    """count fingers of each of two devices in runs, the right half the left half reversed with the devices
    swapped.

    The first run is cut to one finger for an odd count, so that every run meeting another is whole.
    """
    lead = 1 if count % 2 else min(run, count)
    left, name, size = [], first, lead
    while len(left) < count:
        left += [name] * min(size, count - len(left))
        name, size = (second if name == first else first), run
    swap = {first: second, second: first}
    return left + [swap[name] for name in reversed(left)]


# ---------------------------------------------------------------------------
# Orientation
# ---------------------------------------------------------------------------

def orient(sequence, devices):
    """(left, right) nets of every finger, turned so that the fewest diffusion breaks are needed, then the
    fewest inside one device's fingers, then the breaks farthest from the middle, then the fewest drains at
    the end of an island. Breaks are pushed outwards so that a mirrored sequence breaks at mirrored places."""
    if not sequence:
        raise RowError("a row needs at least one finger")
    turns = [((devices[name].s, devices[name].d), (devices[name].d, devices[name].s)) for name in sequence]

    def drain_end(index, net):
        return int(net != devices[sequence[index]].s)

    cost = [{turn: (0, 0, 0, drain_end(0, turns[0][turn][0])) for turn in (0, 1)}]
    back = [{}]
    for index in range(1, len(sequence)):
        here, there = {}, {}
        for turn in (0, 1):
            left, _ = turns[index][turn]
            best = None
            for previous in (0, 1):
                breaks, inner, spread, ends = cost[-1][previous]
                right = turns[index - 1][previous][1]
                joined = right == left and devices[sequence[index]].w == devices[sequence[index - 1]].w
                if not joined:
                    breaks += 1
                    inner += int(sequence[index] == sequence[index - 1])
                    spread -= abs(2 * index - len(sequence))
                    ends += drain_end(index - 1, right) + drain_end(index, left)
                if best is None or (breaks, inner, spread, ends) < best[0]:
                    best = ((breaks, inner, spread, ends), previous)
            here[turn], there[turn] = best
        cost.append(here)
        back.append(there)

    last = min((0, 1), key=lambda turn: (*cost[-1][turn][:3], cost[-1][turn][3] + drain_end(len(sequence) - 1,
                                                                                           turns[-1][turn][1])))
    chosen = [last]
    for index in range(len(sequence) - 1, 0, -1):
        chosen.append(back[index][chosen[-1]])
    chosen.reverse()
    return [turns[index][turn] for index, turn in enumerate(chosen)]


def islands(sequence, devices):
    """Fingers grouped into diffusion islands: [[(name, left, right)]]."""
    nets = orient(sequence, devices)
    found = [[]]
    for index, (name, (left, right)) in enumerate(zip(sequence, nets)):
        if found[-1]:
            previous = found[-1][-1]
            if previous[2] != left or devices[previous[0]].w != devices[name].w:
                found.append([])
        found[-1].append((name, left, right))
    return found


# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------

def draw_row(layout, name, sequence, devices, above, below, bars, bulk, kit="sky130A", half_width=0, centre=None,
             guard=None):
    """A row of fingers, left to right as sequence names them, with a dummy at each end.

    above and below list the met2 buses of the source and drain nets from the diffusion outwards, where a
    name led by SHIELD is a bus of that net that no strip reaches, drawn to give a pair's buses like
    neighbours; bars maps
    'above' and 'below' to the gate net whose poly bar lies beyond them. The fingers of the devices in centre
    (default every one) are centred on x = 0, and the ring's outer edge is at least half_width nm from it.
    A guard net gets a met2 bus beyond each bar, so that a bar sees the same net outside it in every row.
    """
    canvas = draw.Canvas(layout, name, kit)
    r = canvas.rules
    kinds = {devices[device].kind for device in sequence}
    if len(kinds) != 1:
        raise RowError(f"{name} mixes nfets and pfets")
    kind = kinds.pop()
    n_type = kind == "n"
    for device in sorted(set(sequence)):
        part = devices[device]
        for net in (part.d, part.s):
            if (net in above) == (net in below) or (above + below).count(net) > 1:
                raise RowError(f"{name}: net {net} of {device} needs a bus above or below, and one only")
        if part.g not in bars.values():
            raise RowError(f"{name}: gate {part.g} of {device} has no bar")
    side_of = {net: ("above", index) for index, net in enumerate(above) if not net.startswith(SHIELD)}
    side_of.update({net: ("below", index) for index, net in enumerate(below) if not net.startswith(SHIELD)})
    gate_side = {net: side for side, net in bars.items()}

    sd = mos.strip_width(r)
    nm = lambda um: round(um * 1000)

    # -----------------------------------------------------------------------
    # Fingers and strips along x
    # -----------------------------------------------------------------------
    fingers, strips, diffs = [], [], []     # strips: (x, net, w)
    x = 0
    groups = islands(sequence, devices)
    for number, island in enumerate(groups):
        w = nm(devices[island[0][0]].w)
        parts = list(island)
        # dummies take the length of their neighbour
        if number == 0:
            parts.insert(0, (None, island[0][1], island[0][1], island[0][0]))
        if number == len(groups) - 1:
            parts.append((None, island[-1][2], island[-1][2], island[-1][0]))
        start = x
        strips.append((x, parts[0][1], w))
        for device, left, right, *like in parts:
            l = nm(devices[device or like[0]].l)
            fingers.append(Finger(device, x + sd, l, w, left, right))
            x += sd + l
            strips.append((x, right, w))
        diffs.append(db.Box(start, 0, x + sd, w))
        x += sd + BREAK

    own = [finger for finger in fingers if finger.device and (centre is None or finger.device in centre)]
    first, last = own[0].x - sd, own[-1].x + own[-1].l + sd
    span = last - first
    shift = -first - span // 2
    if span % 10:
        raise RowError(f"{name}: a span of {span} nm puts the centre off grid")
    fingers = [dataclasses.replace(finger, x=finger.x + shift) for finger in fingers]
    strips = [(x + shift, net, w) for x, net, w in strips]
    diffs = [box.moved(shift, 0) for box in diffs]
    wf = max(box.top for box in diffs)
    for box in diffs:
        canvas.box("diff", *draw.corners(box))

    # -----------------------------------------------------------------------
    # Bus and bar heights
    # -----------------------------------------------------------------------
    gap = r.polycon_diff if n_type else max(r.polycon_diff, r.polycon_pdiff)
    bottom_reach = -gap - r.licon_size - r.m1_mcon_end
    top_reach = wf + gap + r.licon_size + r.m1_mcon_end
    reach = half_width - mos.ring_width(r) - CLEAR
    x_lo = min(diffs[0].left, -reach)
    x_hi = max(diffs[-1].right, reach)
    buses, shields = {}, []
    for index, net in enumerate(above):
        y = top_reach + r.m1_space + index * BUS_STEP
        box = db.Box(x_lo, y, x_hi, y + BUS)
        shields.append((net[len(SHIELD):], box)) if net.startswith(SHIELD) else buses.update({net: box})
    for index, net in enumerate(below):
        y = bottom_reach - r.m1_space - index * BUS_STEP
        box = db.Box(x_lo, y - BUS, x_hi, y)
        shields.append((net[len(SHIELD):], box)) if net.startswith(SHIELD) else buses.update({net: box})
    landing = r.via2_size // 2 + max(r.via2_end, r.m3_via2)
    lift = tech.snap(r.m2_space + landing - r.poly_licon_end - r.licon_size // 2)
    pad = r.licon_size + 2 * r.poly_licon_end
    every = list(buses.values()) + [box for _, box in shields]
    high = max([box.top for box in every if box.bottom > 0] + [top_reach])
    low = min([box.bottom for box in every if box.top < 0] + [bottom_reach])
    bar_y = {"above": (high + lift, high + lift + pad), "below": (low - lift - pad, low - lift)}

    # -----------------------------------------------------------------------
    # Strips: contacts and met1 up or down to their bus
    # -----------------------------------------------------------------------
    strip_metal = []
    for x, net, w in strips:
        cut_box = db.Box(x + (sd - r.licon_size) // 2, r.diff_licon_end, x + (sd + r.licon_size) // 2,
                         w - r.diff_licon_end)
        hull = draw._hull(canvas.cuts("licon1", cut_box, r.licon_size, r.licon_space, along="y"))
        li = canvas.box("li1", hull.left, hull.bottom - r.li_licon, hull.right, hull.top + r.li_licon)
        mhull = draw._hull(canvas.cuts("mcon", li, r.mcon_size, r.mcon_space, along="y"))
        box = db.Box(mhull.left - r.m1_mcon, mhull.bottom - r.m1_mcon_end, mhull.right + r.m1_mcon,
                     mhull.top + r.m1_mcon_end)
        bus = buses[net]
        canvas.box("met1", *draw.corners(box + db.Box(box.left, bus.center().y, box.right, bus.center().y)))
        centre = box.center().x
        canvas.via1(db.Box(centre - BUS // 2, bus.bottom, centre + BUS // 2, bus.top))
        strip_metal.append(box)

    # -----------------------------------------------------------------------
    # Dummies: gate contacted and tied to the strips either side
    # -----------------------------------------------------------------------
    for index, finger in ((0, fingers[0]), (len(strips) - 1, fingers[-1])):
        inner = 1 if index == 0 else index - 1
        net = strips[index][1]
        below_side = side_of[net][0] == "below"
        x = finger.x + (finger.l - r.licon_size) // 2
        if below_side:
            y0, y1 = -gap - r.licon_size, -gap
            canvas.box("poly", finger.x, y0 - r.poly_licon_end, finger.x + finger.l, 0)
        else:
            y0, y1 = finger.w + gap, finger.w + gap + r.licon_size
            canvas.box("poly", finger.x, finger.w, finger.x + finger.l, y1 + r.poly_licon_end)
        canvas.box("licon1", x, y0, x + r.licon_size, y1)
        canvas.box("npc", x - r.npc_licon, y0 - r.npc_licon, x + r.licon_size + r.npc_licon, y1 + r.npc_licon)
        canvas.box("li1", x - r.li_licon, y0, x + r.licon_size + r.li_licon, y1)
        canvas.box("mcon", x, y0, x + r.licon_size, y1)
        left, right = sorted((strip_metal[index], strip_metal[inner]), key=lambda box: box.left)
        canvas.box("met1", left.left, y0 - r.m1_mcon_end, right.right, y1 + r.m1_mcon_end)
        canvas.box("poly", finger.x, -r.poly_ext, finger.x + finger.l, finger.w + r.poly_ext)

    # -----------------------------------------------------------------------
    # Gates and their bars
    # -----------------------------------------------------------------------
    terminals = {net: [box] for net, box in buses.items()}
    for net, box in shields:
        terminals.setdefault(net, []).append(box)
    for side, net in bars.items():
        own = [finger for finger in fingers if finger.device and gate_side[devices[finger.device].g] == side]
        if not own:
            continue
        y0, y1 = bar_y[side]
        bar = canvas.box("poly", own[0].x, y0, own[-1].x + own[-1].l, y1)
        for finger in own:
            if side == "above":
                canvas.box("poly", finger.x, -r.poly_ext, finger.x + finger.l, y0)
            else:
                canvas.box("poly", finger.x, y1, finger.x + finger.l, finger.w + r.poly_ext)
        row = db.Box(bar.left + r.poly_licon, bar.bottom + r.poly_licon_end, bar.right - r.poly_licon,
                     bar.top - r.poly_licon_end)
        licons = draw._hull(canvas.cuts("licon1", row, r.licon_size, r.licon_space, along="x"))
        canvas.box("npc", *draw.corners(licons.enlarged(r.npc_licon, r.npc_licon)))
        li = canvas.box("li1", licons.left - r.li_licon, licons.bottom, licons.right + r.li_licon, licons.top)
        mcons = draw._hull(canvas.cuts("mcon", li, r.mcon_size, r.mcon_space, along="x"))
        centre = mcons.center()
        half = max(mcons.width() // 2 + r.m1_mcon_end, BUS // 2)
        metal = canvas.box("met1", centre.x - half, centre.y - BUS // 2, centre.x + half, centre.y + BUS // 2)
        via = canvas.via1(metal)
        terminals.setdefault(net, []).append(canvas.box("met2", x_lo, via.bottom, x_hi, via.top))
        if guard:
            # clear of a via2 landing on the bar, which stands out of the bar's met2
            y = via.top + GUARD_SPACE if side == "above" else via.bottom - GUARD_SPACE - BUS
            terminals.setdefault(guard, []).append(canvas.box("met2", x_lo, y, x_hi, y + BUS))
    for box in every:
        canvas.box("met2", *draw.corners(box))

    # -----------------------------------------------------------------------
    # Implants, ring and well
    # -----------------------------------------------------------------------
    device = db.Box(diffs[0].left, 0, diffs[-1].right, wf)
    content = canvas.cell.bbox()
    half = max(-content.left, content.right, reach)
    inner = db.Box(-half, content.bottom, half, content.top).enlarged(CLEAR, CLEAR)
    canvas.box("nsdm" if n_type else "psdm", *draw.corners(device.enlarged(r.implant_diff, r.implant_diff)))
    if n_type:
        canvas.box("hvntm", *draw.corners(device.enlarged(r.hvntm_ndiff, r.hvntm_ndiff)))
    outer, extent = ring(canvas, inner, n_type)
    return Row(layout, canvas.cell, terminals, outer, extent, fingers, bulk, kind)


def ring(canvas, inner, n_type):
    """A closed tap ring around inner, with its implant, and the well of a pfet row: (outer, extent).

    It is drawn as draw_mos draws its own ring. That code is left where it is, because a planted fault
    of the guard-ring check patches those lines.
    """
    r = canvas.rules
    width = mos.ring_width(r)
    outer = inner.enlarged(width, width)
    centre = inner.enlarged(width // 2, width // 2)
    half = r.licon_size // 2
    metal = half + r.m1_mcon
    canvas.region("tap", db.Region(outer) - db.Region(inner))
    implant = (db.Region(outer.enlarged(r.implant_diff, r.implant_diff))
               - db.Region(inner.enlarged(-r.implant_diff, -r.implant_diff)))
    canvas.region("psdm" if n_type else "nsdm", implant)
    for side in mos._sides(centre, half, max(r.li_licon, r.licon_space)):
        canvas.cuts("licon1", side, r.licon_size, r.licon_space)
    canvas.region("li1", db.Region(centre.enlarged(half, half)) - db.Region(centre.enlarged(-half, -half)))
    for side in mos._sides(centre, half, max(r.m1_mcon_end, r.mcon_space)):
        canvas.cuts("mcon", side, r.mcon_size, r.mcon_space)
    canvas.region("met1", db.Region(centre.enlarged(metal, metal)) - db.Region(centre.enlarged(-metal, -metal)))
    well = outer.enlarged(r.hv_nwell_ntap, r.hv_nwell_ntap)
    if not n_type:
        canvas.box("nwell", *draw.corners(well))
    extent = well if not n_type else outer.enlarged(r.hvi_difftap, r.hvi_difftap)
    return outer, extent
