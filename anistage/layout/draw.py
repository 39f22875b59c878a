# ---------------------------------------------------------------------------
# draw.py  Shapes, contact arrays and labels in klayout.db
# ---------------------------------------------------------------------------

import klayout.db as db

from . import tech


class Canvas:
    """One cell of a layout, drawn in nm on the kit's layers."""

    def __init__(self, layout, name, kit="sky130A"):
        self.layout, self.kit = layout, kit
        self.cell = layout.create_cell(name)
        self.rules = tech.rules(kit)

    def index(self, name):
        return self.layout.layer(*tech.layer(name, self.kit))

    def box(self, name, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.index(f"{metal}.label")).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def pin(self, metal, text, box):
        """A port: label text and pin shape on the metal, over a drawn box."""
        self.cell.shapes(self.index(f"{metal}.pin")).insert(box)
        self.label(metal, text, box.center().x, box.center().y)

    def place(self, child, x=0, y=0, mirror=False):
        trans = db.Trans(0, mirror, x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans

    def cuts(self, name, box, size, space, along=None):
        """A centred array of square cuts inside box. along='x' or 'y' keeps one row."""
        pitch = size + space
        columns = max(1, (box.width() - size) // pitch + 1) if along != "y" else 1
        rows = max(1, (box.height() - size) // pitch + 1) if along != "x" else 1
        if box.width() < size or box.height() < size:
            raise ValueError(f"no room for a {size} nm cut of {name} in {box}")
        x0 = box.left + (box.width() - (columns - 1) * pitch - size) // 2
        y0 = box.bottom + (box.height() - (rows - 1) * pitch - size) // 2
        x0, y0 = x0 - x0 % tech.GRID, y0 - y0 % tech.GRID
        placed = []
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                placed.append(self.box(name, x, y, x + size, y + size))
        return placed

    # -----------------------------------------------------------------------
    # Via stacks
    # -----------------------------------------------------------------------

    def via1(self, box, narrow=None):
        """Via1 cuts filling box, with met1 and met2 around them.

        narrow='x' or 'y' keeps the least enclosure across that axis, for a landing on a thin wire.
        """
        r = self.rules
        across_x = r.m1_via if narrow == "x" else r.via_end
        across_y = r.m1_via if narrow == "y" else r.via_end
        inner = box.enlarged(-across_x, -across_y)
        cuts = self.cuts("via", inner, r.via_size, r.via_space)
        hull = _hull(cuts)
        outer = hull.enlarged(across_x, across_y)
        for metal in ("met1", "met2"):
            self.box(metal, *corners(outer))
        return outer

    def via2(self, box):
        """Via2 cuts filling box, with met2 and met3 around them."""
        r = self.rules
        margin = max(r.via2_end, r.m3_via2)
        inner = box.enlarged(-margin, -margin)
        cuts = self.cuts("via2", inner, r.via2_size, r.via2_space)
        hull = _hull(cuts)
        outer = hull.enlarged(margin, margin)
        for metal in ("met2", "met3"):
            self.box(metal, *corners(outer))
        return outer


def _hull(boxes):
    hull = db.Box()
    for box in boxes:
        hull += box
    return hull


def corners(box):
    return box.left, box.bottom, box.right, box.top


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(path), options)
    return path
