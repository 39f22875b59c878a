# ---------------------------------------------------------------------------
# mos.py  Thick-oxide MOS with end dummies and a closed guard ring
# ---------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from . import draw, tech

BUS = 400       # met2 bus height: room for a via2 landing inside it
CLEAR = 500     # from the ring to anything inside it


@dataclasses.dataclass
class Drawn:
    """A drawn cell and where its terminals can be reached, in its own coordinates."""

    layout: db.Layout   # held here, because a Cell does not keep its Layout alive
    cell: db.Cell
    terminals: dict     # net: (metal, box)
    ring: db.Box        # outer edge of the tap ring
    extent: db.Box      # outer edge of every layer, wells and implants included


def ring_width(rules):
    return rules.licon_size + 2 * rules.tap_licon


def strip_width(rules):
    """Width of a source or drain strip in nm: one contact and its gate spacing each side."""
    return tech.snap(max(rules.licon_size + 2 * rules.licon_gate, rules.hv_diff_width))


def draw_mos(layout, name, mos, labels=True):
    """Draw mos into a new cell of layout, inside its own tap ring."""
    canvas = draw.Canvas(layout, name, mos.kit)
    r = canvas.rules
    n_type = mos.kind == "n"
    l = round(mos.l * 1000)
    wf = round(mos.finger_w * 1000)
    sd = strip_width(r)
    count = mos.fingers + 2                      # gates, dummies included
    pitch = sd + l

    # -----------------------------------------------------------------------
    # Diffusion and gates
    # -----------------------------------------------------------------------
    right = count * pitch + sd
    gate_x = [sd + index * pitch for index in range(count)]
    strip_x = [index * pitch for index in range(count + 1)]   # left edge of each source/drain strip
    # A device without dummies keeps their places empty, so that its buses, bar and ring stay where a device
    # with them has them.
    outer = () if mos.dummies else (0, count)
    if mos.dummies:
        canvas.box("diff", 0, 0, right, wf)
    else:
        canvas.box("diff", strip_x[1], 0, strip_x[count - 1] + sd, wf)

    def net_of(strip):
        if strip == 0:
            return "s"
        if strip == count:
            return mos.dummy_net
        return "s" if (strip - 1) % 2 == 0 else "d"

    column = db.Box(0, r.diff_licon_end, sd, wf - r.diff_licon_end)

    strips = {}
    for strip, x in enumerate(strip_x):
        if strip in outer:
            continue
        cut_box = db.Box(x + (sd - r.licon_size) // 2, column.bottom, x + (sd + r.licon_size) // 2, column.top)
        licons = canvas.cuts("licon1", cut_box, r.licon_size, r.licon_space, along="y")
        hull = draw._hull(licons)
        li = canvas.box("li1", hull.left, hull.bottom - r.li_licon, hull.right, hull.top + r.li_licon)
        mcons = canvas.cuts("mcon", li, r.mcon_size, r.mcon_space, along="y")
        mhull = draw._hull(mcons)
        strips[strip] = db.Box(mhull.left - r.m1_mcon, mhull.bottom - r.m1_mcon_end,
                               mhull.right + r.m1_mcon, mhull.top + r.m1_mcon_end)

    # -----------------------------------------------------------------------
    # Dummy gate contacts, tied to their neighbouring strip
    # -----------------------------------------------------------------------
    pad = r.licon_size + 2 * r.poly_licon_end
    gap = r.polycon_diff if n_type else max(r.polycon_diff, r.polycon_pdiff)

    def dummy_contact(gate, below):
        x = gate_x[gate] + (l - r.licon_size) // 2
        if below:
            y0, y1 = -gap - r.licon_size, -gap
            poly = (gate_x[gate], y0 - r.poly_licon_end, gate_x[gate] + l, 0)
        else:
            y0, y1 = wf + gap, wf + gap + r.licon_size
            poly = (gate_x[gate], wf, gate_x[gate] + l, y1 + r.poly_licon_end)
        canvas.box("poly", *poly)
        canvas.box("licon1", x, y0, x + r.licon_size, y1)
        canvas.box("npc", x - r.npc_licon, y0 - r.npc_licon, x + r.licon_size + r.npc_licon, y1 + r.npc_licon)
        canvas.box("li1", x - r.li_licon, y0, x + r.licon_size + r.li_licon, y1)
        canvas.box("mcon", x, y0, x + r.licon_size, y1)
        outer, inner = (0, 1) if gate == 0 else (count, count - 1)
        left, right_edge = sorted((strips[outer], strips[inner]), key=lambda box: box.left)
        return db.Box(left.left, y0 - r.m1_mcon_end, right_edge.right, y1 + r.m1_mcon_end)

    plates = {"s": [], "d": []}
    if mos.dummies:
        plates["s"].append(dummy_contact(0, below=True))
        plates[mos.dummy_net].append(dummy_contact(count - 1, below=mos.dummy_net == "s"))
    bottom_reach = -gap - r.licon_size - r.m1_mcon_end
    top_reach = wf + gap + r.licon_size + r.m1_mcon_end

    # -----------------------------------------------------------------------
    # Source bus below, drain bus and gate bar above
    # -----------------------------------------------------------------------
    source_bus = db.Box(0, bottom_reach - r.m1_space - BUS, right, bottom_reach - r.m1_space)
    drain_bus = db.Box(0, top_reach + r.m1_space, right, top_reach + r.m1_space + BUS)

    for strip, box in strips.items():
        net = net_of(strip)
        bus = source_bus if net == "s" else drain_bus
        reach = box + db.Box(box.left, bus.center().y, box.right, bus.center().y)
        canvas.box("met1", *draw.corners(reach))
        canvas.via1(db.Box(box.center().x - BUS // 2, bus.bottom, box.center().x + BUS // 2, bus.top))
    for net, boxes in plates.items():
        for box in boxes:
            canvas.box("met1", *draw.corners(box))

    active = [gate_x[index] for index in range(1, count - 1)]
    # the gate bar sits high enough that a via2 landing on its met2 keeps clear of the drain bus
    landing = r.via2_size // 2 + max(r.via2_end, r.m3_via2)
    lift = tech.snap(r.m2_space + landing - r.poly_licon_end - r.licon_size // 2)
    bar = db.Box(active[0], drain_bus.top + lift, active[-1] + l, drain_bus.top + lift + pad)
    canvas.box("poly", *draw.corners(bar))
    for x in active:
        canvas.box("poly", x, -r.poly_ext, x + l, bar.bottom)
    for gate in (0, count - 1) if mos.dummies else ():
        canvas.box("poly", gate_x[gate], -r.poly_ext, gate_x[gate] + l, wf + r.poly_ext)

    cut_row = db.Box(bar.left + r.poly_licon, bar.bottom + r.poly_licon_end, bar.right - r.poly_licon, bar.top - r.poly_licon_end)
    licons = draw._hull(canvas.cuts("licon1", cut_row, r.licon_size, r.licon_space, along="x"))
    canvas.box("npc", *draw.corners(licons.enlarged(r.npc_licon, r.npc_licon)))
    li = canvas.box("li1", licons.left - r.li_licon, licons.bottom, licons.right + r.li_licon, licons.top)
    mcons = draw._hull(canvas.cuts("mcon", li, r.mcon_size, r.mcon_space, along="x"))
    centre = mcons.center()
    half_width = max(mcons.width() // 2 + r.m1_mcon_end, BUS // 2)
    gate_m1 = canvas.box("met1", centre.x - half_width, centre.y - BUS // 2, centre.x + half_width, centre.y + BUS // 2)
    gate_m2 = canvas.via1(gate_m1)

    # -----------------------------------------------------------------------
    # Implants, thick oxide and the ring
    # -----------------------------------------------------------------------
    device = db.Box(0, 0, right, wf)
    canvas.box("met2", *draw.corners(source_bus))
    canvas.box("met2", *draw.corners(drain_bus))
    # the ring is sized before the implants, so that an nfet and a pfet of one size get rings of one width
    inner = canvas.cell.bbox().enlarged(CLEAR, CLEAR)
    canvas.box("nsdm" if n_type else "psdm", *draw.corners(device.enlarged(r.implant_diff, r.implant_diff)))
    if n_type:
        canvas.box("hvntm", *draw.corners(device.enlarged(r.hvntm_ndiff, r.hvntm_ndiff)))
    width = ring_width(r)
    outer = inner.enlarged(width, width)

    centre = inner.enlarged(width // 2, width // 2)
    half = r.licon_size // 2
    metal = half + r.m1_mcon
    canvas.region("tap", db.Region(outer) - db.Region(inner))
    implant = db.Region(outer.enlarged(r.implant_diff, r.implant_diff)) - db.Region(inner.enlarged(-r.implant_diff, -r.implant_diff))
    canvas.region("psdm" if n_type else "nsdm", implant)
    for side in _sides(centre, half, max(r.li_licon, r.licon_space)):
        canvas.cuts("licon1", side, r.licon_size, r.licon_space)
    canvas.region("li1", db.Region(centre.enlarged(half, half)) - db.Region(centre.enlarged(-half, -half)))
    for side in _sides(centre, half, max(r.m1_mcon_end, r.mcon_space)):
        canvas.cuts("mcon", side, r.mcon_size, r.mcon_space)
    canvas.region("met1", db.Region(centre.enlarged(metal, metal)) - db.Region(centre.enlarged(-metal, -metal)))
    well = outer.enlarged(r.hv_nwell_ntap, r.hv_nwell_ntap)
    if not n_type:
        canvas.box("nwell", *draw.corners(well))
    extent = well if not n_type else outer.enlarged(r.hvi_difftap, r.hvi_difftap)
    canvas.box("hvi", *draw.corners(extent))

    terminals = {"d": ("met2", drain_bus), "s": ("met2", source_bus), "g": ("met2", gate_m2),
                 "b": ("met1", db.Box(centre.left - metal, centre.bottom - metal, centre.right + metal, centre.bottom + metal))}
    if labels:
        for net, (metal, box) in terminals.items():
            canvas.pin(metal, net, box)
    return Drawn(layout, canvas.cell, terminals, outer, extent)


def _sides(centre, half, margin):
    """The four straight runs of a ring on centre's edges, half wide either side.

    Corners get no cut, because a cut there has no enclosure on two outer sides.
    """
    left, bottom, right, top = draw.corners(centre)
    end = half + margin
    return [db.Box(left + end, bottom - half, right - end, bottom + half),
            db.Box(left + end, top - half, right - end, top + half),
            db.Box(left - half, bottom + end, left + half, top - end),
            db.Box(right - half, bottom + end, right + half, top - end)]
