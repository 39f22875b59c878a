# ---------------------------------------------------------------------------
# mim.py  Common-centroid MiM array of Cs and Cf with dummies
# ---------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import cells
from . import draw, mos

# ---------------------------------------------------------------------------
# Geometry, nm
# ---------------------------------------------------------------------------

TRACK       = 400    # met2 bottom-plate track, wide enough for one via2 landing
TRACK_SPACE = 300
TRACKS      = ("vss", "s", "f")   # left to right in each column's channel
TAB         = 500    # height of the met3 tab from a plate to its track
STRAP       = 1000   # met4 top-plate strap over each column
BUS         = 800    # met3 bottom-plate bus
TOP_BUS     = 2000   # met4 top-plate bus
BUS_SPACE   = 400


@dataclasses.dataclass(frozen=True)
class Pitch:
    """Where one unit's shapes sit, from the kit's rules."""

    side: int          # capm
    plate: int         # met3 around it
    channel: int       # left of each plate: clearance, tracks and a gap
    clearance: int     # from the plate on the left to the first track
    x: int
    y: int


def pitch(rules, side):
    plate = side + 2 * rules.capm_met3
    # a tab reaching the first track is part of its own plate, so it keeps the plate spacing to the next one
    clearance = rules.capm_plate_space + TRACK_SPACE // 3
    channel = clearance + len(TRACKS) * TRACK + (len(TRACKS) - 1) * TRACK_SPACE + TRACK_SPACE
    return Pitch(side, plate, channel, clearance, channel + plate, plate + rules.capm_plate_space)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def draw_caparray(library, name, array, labels=True):
    """Units on a grid, each with its bottom-plate tab into the channel on its left and a top-plate strap down
    its column; half p leaves at the top, half n at the bottom, so that neither crosses the other."""
    canvas = draw.Canvas(library.layout, name, library.kit)
    r = canvas.rules
    side = round(array.side * 1000)
    unit = pitch(r, side)
    rows, columns = array.rows, array.columns

    def plate_box(row, column):
        x, y = column * unit.x + unit.channel, row * unit.y
        return db.Box(x, y, x + unit.plate, y + unit.plate)

    def track_x(column, net):
        return column * unit.x + unit.clearance + TRACK // 2 + TRACKS.index(net) * (TRACK + TRACK_SPACE)

    array_top = (rows - 1) * unit.y + unit.plate

    # -----------------------------------------------------------------------
    # Units
    # -----------------------------------------------------------------------
    reach = {}   # (column, track): [lowest, highest] tab centre
    for row in range(rows):
        for column in range(columns):
            name_here = array.grid[row][column]
            plate = plate_box(row, column)
            capm = plate.enlarged(-r.capm_met3, -r.capm_met3)
            canvas.box("met3", *draw.corners(plate))
            canvas.box("capm", *draw.corners(capm))
            y = plate.center().y
            track = "vss" if name_here == cells.DUMMY else name_here[0]
            x = track_x(column, track)
            canvas.box("met3", x - TRACK // 2, y - TAB // 2, plate.left, y + TAB // 2)
            canvas.via2(db.Box(x - TRACK // 2, y - TRACK // 2, x + TRACK // 2, y + TRACK // 2))
            low, high = reach.setdefault((column, track), [y, y])
            reach[(column, track)] = [min(low, y), max(high, y)]

            if name_here == cells.DUMMY:
                _tie_dummy(canvas, capm, y)
            else:
                strap = _strap_x(plate)
                inner = db.Box(strap - STRAP // 2 + r.m4_via3, capm.bottom + r.capm_via3,
                               strap + STRAP // 2 - r.m4_via3, capm.top - r.capm_via3)
                canvas.cuts("via3", inner, r.via3_size, r.via3_space)

    # -----------------------------------------------------------------------
    # Top-plate straps and buses
    # -----------------------------------------------------------------------
    up = db.Box(0, array_top + BUS_SPACE, 0, array_top + BUS_SPACE + TOP_BUS)
    down = db.Box(0, -BUS_SPACE - TOP_BUS, 0, -BUS_SPACE)
    # each strap ends halfway across the gap beyond the core, so every active unit sees the same strap
    core_bottom = unit.y - (unit.y - unit.plate) // 2
    core_top = (rows - 2) * unit.y + unit.plate + (unit.y - unit.plate) // 2
    straps = {"p": [], "n": []}
    for column in range(columns):
        half = array.half(column)
        if half is None:
            continue
        x = _strap_x(plate_box(0, column))
        straps[half].append(x)
        if half == "p":
            canvas.box("met4", x - STRAP // 2, core_bottom, x + STRAP // 2, up.top)
        else:
            canvas.box("met4", x - STRAP // 2, down.bottom, x + STRAP // 2, core_top)
    terminals = {}
    for half, bus in (("p", up), ("n", down)):
        box = canvas.box("met4", min(straps[half]) - STRAP // 2, bus.bottom, max(straps[half]) + STRAP // 2, bus.top)
        terminals[f"top{half}"] = ("met4", box)

    # -----------------------------------------------------------------------
    # Bottom-plate tracks and buses
    # -----------------------------------------------------------------------
    levels = {}
    for offset, net in enumerate(("vss", "s", "f")):
        step = offset * (BUS + BUS_SPACE)
        levels[("p", net)] = up.top + BUS_SPACE + step + BUS // 2
        levels[("n", net)] = down.bottom - BUS_SPACE - step - BUS // 2
    runs = {}
    for (column, track), (low, high) in sorted(reach.items()):
        half = array.half(column)
        sides = ("p", "n") if half is None else (half,)
        x = track_x(column, track)
        for direction in sides:
            level = levels[(direction, track)]
            top, bottom = (level, low) if direction == "p" else (high, level)
            if half is None:
                top, bottom = levels[("p", track)], levels[("n", track)]
            canvas.box("met2", x - TRACK // 2, bottom - TRACK // 2, x + TRACK // 2, top + TRACK // 2)
            canvas.via2(db.Box(x - TRACK // 2, level - TRACK // 2, x + TRACK // 2, level + TRACK // 2))
            runs.setdefault((direction, track), []).append(x)
    for (direction, track), xs in sorted(runs.items()):
        level = levels[(direction, track)]
        box = canvas.box("met3", min(xs) - TRACK // 2, level - BUS // 2, max(xs) + TRACK // 2, level + BUS // 2)
        net = "vss" if track == "vss" else f"c{track}{direction}"
        if net not in terminals:
            terminals[net] = ("met3", box)

    if labels:
        for net, (metal, box) in terminals.items():
            canvas.pin(metal, net, box)
    extent = canvas.cell.bbox()
    return mos.Drawn(library.layout, canvas.cell, terminals, extent, extent)


def _strap_x(plate):
    return plate.center().x


def _tie_dummy(canvas, capm, y):
    """Both plates of a dummy to its tab: one via3 on the capm and one beside it, joined on met4."""
    r = canvas.rules
    size = r.via3_size
    inside = db.Box(capm.left + r.capm_via3, y - size // 2, capm.left + r.capm_via3 + size, y + size // 2)
    outside = db.Box(capm.left - r.capm_via3 - size, y - size // 2, capm.left - r.capm_via3, y + size // 2)
    canvas.box("via3", *draw.corners(inside))
    canvas.box("via3", *draw.corners(outside))
    patch = (outside + inside).enlarged(r.m4_via3, TAB // 2 - size // 2 - r.m4_via3)
    canvas.box("met4", *draw.corners(patch))
