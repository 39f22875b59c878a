# ---------------------------------------------------------------------------
# guard_ring_cases.py  Drawn pass and fail cases for the guard-ring check
# ---------------------------------------------------------------------------

import random
from pathlib import Path

import klayout.db as db

from anistage.cells import Mos
from anistage.layout import draw, mos, tech

SPACE = 2000    # nm between the extents of two placed transistors


def device(kind):
    return Mos(kind, w=2.0, l=0.5, fingers=2)


# The layout is held here, not taken from drawn.cell, because a Cell does not keep its
# Layout alive and KLayout frees it once the last Python reference is gone.

def _shapes(layout, drawn, name):
    return drawn.cell.shapes(layout.layer(*tech.layer(name)))


def _write(layout, drawn, folder, name):
    return draw.write(layout, drawn.cell, Path(folder) / f"{name}.gds")


def tap_area(path):
    """Area of the merged tap in a GDS, in nm squared."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*tech.layer("tap"))
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged().area()


# ---------------------------------------------------------------------------
# Single transistors
# ---------------------------------------------------------------------------

def intact(folder, kind):
    layout = draw.new_layout()
    drawn = mos.draw_mos(layout, f"intact_{kind}", device(kind))
    return _write(layout, drawn, folder, f"intact_{kind}")


def gapped(folder, kind):
    """The ring cut through its left side by a gap of one grid step."""
    layout = draw.new_layout()
    drawn = mos.draw_mos(layout, f"gapped_{kind}", device(kind))
    width = mos.ring_width(tech.rules())
    y = tech.snap(drawn.ring.center().y)
    cut = db.Box(drawn.ring.left, y, drawn.ring.left + width, y + tech.GRID)
    tap = _shapes(layout, drawn, "tap")
    kept = db.Region(tap) - db.Region(cut)
    tap.clear()
    tap.insert(kept)
    return _write(layout, drawn, folder, f"gapped_{kind}")


def wrong_type(folder, kind):
    """A closed ring whose implant is swapped, so an nfet sits in n-tap and a pfet in p-tap."""
    layout = draw.new_layout()
    drawn = mos.draw_mos(layout, f"wrong_{kind}", device(kind))
    source, target = ("psdm", "nsdm") if kind == "n" else ("nsdm", "psdm")
    _shapes(layout, drawn, target).insert(_shapes(layout, drawn, source))
    _shapes(layout, drawn, source).clear()
    return _write(layout, drawn, folder, f"wrong_{kind}")


def thin_oxide(folder):
    """An nfet with its hvi removed, which leaves no thick-oxide transistor."""
    layout = draw.new_layout()
    drawn = mos.draw_mos(layout, "thin", device("n"))
    _shapes(layout, drawn, "hvi").clear()
    return _write(layout, drawn, folder, "thin")


# ---------------------------------------------------------------------------
# Two transistors in one top cell
# ---------------------------------------------------------------------------

def pair(folder, bare_first):
    """A ringed and an unringed nfet side by side. Returns the GDS and the bare island centre in um."""
    layout = draw.new_layout()
    ringed = mos.draw_mos(layout, "ringed", device("n"))
    bare = mos.draw_mos(layout, "bare", device("n"))
    _shapes(layout, bare, "tap").clear()
    top = draw.Canvas(layout, "pair")

    left, right = (bare, ringed) if bare_first else (ringed, bare)
    offset = left.extent.right + SPACE - right.extent.left
    top.place(left.cell)
    top.place(right.cell, x=offset)

    diff = bare.cell.bbox_per_layer(layout.layer(*tech.layer("diff")))
    shift = offset if right is bare else 0
    centre = ((diff.left + diff.right) / 2 + shift) * layout.dbu, (diff.bottom + diff.top) / 2 * layout.dbu
    suffix = "bare_left" if bare_first else "bare_right"
    return draw.write(layout, top.cell, Path(folder) / f"pair_{suffix}.gds"), centre


def two_tops(folder):
    layout = draw.new_layout()
    for kind in ("n", "p"):
        mos.draw_mos(layout, f"top_{kind}", device(kind))
    path = Path(folder) / "two_tops.gds"
    layout.write(str(path))
    return path


# ---------------------------------------------------------------------------
# Files that are not a readable GDS
# ---------------------------------------------------------------------------

def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def cif_text(folder):
    """A CIF layout named .gds, which KLayout reads by its content without complaint."""
    path = Path(folder) / "cif_text.gds"
    path.write_text("DS 1 1 1;\n9 text;\nL CPG;\nB 1000 1000 500 500;\nDF;\nC 1;\nE\n")
    return path


def truncated(folder):
    """A good GDS cut off halfway through."""
    whole = intact(folder, "n").read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path
