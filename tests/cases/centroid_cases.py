# ---------------------------------------------------------------------------
# centroid_cases.py  Drawn MiM arrays for the common-centroid check
# ---------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as db

from anistage.layout import draw

SIDE   = 10_000      # nm, capm square
PITCH  = 16_000      # nm between unit origins
ORIGIN = (1_000, 2_000)

# letter: (top net, bottom net), None leaves that plate unwired
PLATES = {
    "S": ("topp", "csp"),
    "F": ("topp", "cfp"),
    "s": ("topn", "csn"),
    "f": ("topn", "cfn"),
    "D": ("vss", "vss"),
    "X": ("topp", "csn"),
    "U": ("topp", None),
    "V": (None, "csp"),
}
NETS = ("topp", "topn", "csp", "cfp", "csn", "cfn", "vss")

# Maps are written as drawn, top row first. Places are (column, row) with row 0 at the bottom.
COMMON = ("DDDDDD",
          "DFfsSD",
          "DSsfFD",
          "DDDDDD")

SKEWED = ("DDDDDD",
          "DFfssD",
          "DSFfSD",
          "DDDDDD")


def spare(letter):
    """COMMON with one more unit of a letter, in a row of dummies above the core."""
    return ("DDDDDD",
            f"DD{letter}DDD",
            "DFfsSD",
            "DSsfFD",
            "DDDDDD")


def replaced(rows, place, letter):
    column, row = place
    lines = [list(line) for line in rows]
    lines[len(rows) - 1 - row][column] = letter
    return tuple("".join(line) for line in lines)


def centre(place, rows=COMMON):
    """Centre in um of the unit at a place, as drawn without a move."""
    column, row = place
    return ((ORIGIN[0] + column * PITCH + SIDE / 2) / 1000, (ORIGIN[1] + row * PITCH + SIDE / 2) / 1000)


# ---------------------------------------------------------------------------
# Arrays
# ---------------------------------------------------------------------------

def _plates(canvas, x0, y0, width):
    """Both plates of one unit, its top plate brought down to an island of met3 below it."""
    capm = canvas.box("capm", x0, y0, x0 + width, y0 + SIDE)
    canvas.box("met3", capm.left - 300, capm.bottom - 300, capm.right + 300, capm.top + 300)
    canvas.box("via3", x0 + 4750, y0 + 4750, x0 + 5250, y0 + 5250)
    canvas.box("met4", x0, y0 - 2200, x0 + SIDE, y0 + SIDE)
    canvas.box("met3", x0, y0 - 2200, x0 + SIDE, y0 - 1200)
    return capm


def array(folder, name, rows=COMMON, moves=None, grow=None, split=None, bridge=None, stray=None, nested=False):
    """A MiM array drawn from a map, with every plate wired to a labelled met2 bus of its net.

    moves shifts units by (dx, dy) nm and grow widens a unit's capm by nm, both by place. split leaves the
    buses of one net above and below the array unjoined, each with its label. bridge shorts the buses of two
    nets. stray adds a label of that name away from any metal. nested draws the plates of every unit in one
    subcell placed at each place, without grow.

    Units in the lower half of the rows are wired down to buses below the array and the others up to buses
    above it, on met1 tracks of their own. The tracks of a column are ordered from the array's edge inwards, so
    a unit shifted towards the lower-left never lands on a track that passes it.
    """
    moves, grow = moves or {}, grow or {}
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, name)
    count = len(rows)
    lower = count // 2
    tracks = 2 * max(lower, count - lower)
    if nested:
        unit = draw.Canvas(layout, "mimunit")
        _plates(unit, 0, 0, SIDE)

    # units
    stubs = []      # (x, pad y, net, down)
    boxes = []
    for line, text in enumerate(rows):
        row = count - 1 - line
        for column, letter in enumerate(text):
            if letter == ".":
                continue
            dx, dy = moves.get((column, row), (0, 0))
            x0 = ORIGIN[0] + column * PITCH + dx
            y0 = ORIGIN[1] + row * PITCH + dy
            if nested:
                canvas.place(unit.cell, x0, y0)
                boxes.append(db.Box(x0, y0, x0 + SIDE, y0 + SIDE))
            else:
                boxes.append(_plates(canvas, x0, y0, SIDE + grow.get((column, row), 0)))

            down = row < lower
            depth = row if down else count - 1 - row
            top_net, bottom_net = PLATES[letter]
            for plate, net, pad_y in (("bottom", bottom_net, y0 + 2000), ("top", top_net, y0 - 1700)):
                slot = 2 * depth + (plate == "top")
                x = x0 + round(SIDE * (slot + 1) / (tracks + 1), -1)
                if plate == "top":
                    canvas.box("via3", x - 250, pad_y - 250, x + 250, pad_y + 250)
                if net is None:
                    continue
                canvas.box("via2", x - 150, pad_y - 150, x + 150, pad_y + 150)
                canvas.box("met2", x - 300, pad_y - 300, x + 300, pad_y + 300)
                canvas.box("via", x - 150, pad_y - 150, x + 150, pad_y + 150)
                stubs.append((x, pad_y, net, down))

    # buses and the met1 joiners at the left
    left = min(box.left for box in boxes) - 2000
    right = max(box.right for box in boxes) + 2000
    below = min(box.bottom for box in boxes) - 4000
    above = max(box.top for box in boxes) + 4000
    west = left - 1500 * len(NETS)
    bus = {}
    for number, net in enumerate(NETS):
        bus[net, True] = below - 2000 * number
        bus[net, False] = above + 2000 * number
        for down in (True, False):
            y = bus[net, down]
            canvas.box("met2", west, y - 500, right, y + 500)
        x = left - 1500 * number - 750
        if net == split:
            canvas.label("met2", net, west + 500, bus[net, False])
        else:
            canvas.box("met1", x - 200, bus[net, True], x + 200, bus[net, False])
            for down in (True, False):
                canvas.box("via", x - 150, bus[net, down] - 150, x + 150, bus[net, down] + 150)
        # one net labelled with text on the pin layer, to read both purposes
        purpose = "pin" if net == "topn" else "label"
        canvas.cell.shapes(canvas.index(f"met2.{purpose}")).insert(
            db.Text(net, db.Trans(db.Point(west + 500, bus[net, True]))))

    for x, pad_y, net, down in stubs:
        y = bus[net, down]
        canvas.box("met1", x - 200, min(y, pad_y), x + 200, max(y, pad_y))
        canvas.box("via", x - 150, y - 150, x + 150, y + 150)

    if bridge:
        first, second = (bus[net, True] for net in bridge)
        canvas.box("met2", west, min(first, second), west + 1000, max(first, second))
    if stray:
        canvas.label("met2", stray, west - 5000, below)

    return draw.write(layout, canvas.cell, Path(folder) / f"{name}.gds")


# ---------------------------------------------------------------------------
# Files that are not a single readable array
# ---------------------------------------------------------------------------

def no_capm(folder):
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "bare")
    canvas.box("met3", 0, 0, SIDE, SIDE)
    return draw.write(layout, canvas.cell, Path(folder) / "bare.gds")


def no_rectangle(folder):
    """Two capm shapes, an L and a frame, neither of them a rectangle."""
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "bent")
    canvas.box("capm", 0, 0, SIDE, SIDE)
    canvas.box("capm", SIDE, 0, 2 * SIDE, SIDE // 2)
    frame = db.Region(db.Box(4 * SIDE, 0, 6 * SIDE, 2 * SIDE)) - db.Region(db.Box(4 * SIDE + 2000, 2000, 6 * SIDE - 2000,
                                                                                  2 * SIDE - 2000))
    canvas.region("capm", frame)
    return draw.write(layout, canvas.cell, Path(folder) / "bent.gds")


def two_tops(folder):
    layout = draw.new_layout()
    for name in ("first", "second"):
        draw.Canvas(layout, name).box("capm", 0, 0, SIDE, SIDE)
    path = Path(folder) / "two_tops.gds"
    layout.write(str(path))
    return path


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(89).randbytes(4096))
    return path


def text_file(folder):
    path = Path(folder) / "text.gds"
    path.write_text("capm 89/44\n")
    return path


def truncated(folder):
    """A good array cut off halfway through."""
    whole = array(folder, "whole").read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path
