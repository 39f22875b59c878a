# ---------------------------------------------------------------------------
# lef.py  LEF abstracts written from a layout's pins and metal
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import tech

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
GROUNDS = {"vss"}
POWERS = {"vdda", "vddd"}


def pins(cell, kit="sky130A"):
    """{net: [(metal, box)]} from the pin shapes of the top cell and the labels on them."""
    layout, found = cell.layout(), {}
    for metal in METALS:
        pin_layer = layout.find_layer(*tech.layer(f"{metal}.pin", kit))
        label_layer = layout.find_layer(*tech.layer(f"{metal}.label", kit))
        if pin_layer is None:
            continue
        texts = [] if label_layer is None else [shape.text for shape in cell.shapes(label_layer).each(db.Shapes.STexts)]
        for shape in cell.shapes(pin_layer).each(db.Shapes.SBoxes | db.Shapes.SPolygons):
            box = shape.bbox()
            names = {text.string for text in texts if box.contains(text.trans.disp)}
            if len(names) != 1:
                raise ValueError(f"the {metal} pin at {box} carries {len(names)} labels, not one")
            found.setdefault(names.pop(), []).append((metal, box))
    if not found:
        raise ValueError(f"{cell.name} has no labelled pin")
    return found


def write(cell, path, kit="sky130A"):
    layout = cell.layout()
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{cell.name} does not start at the origin ({box.left}, {box.bottom})")
    dbu = layout.dbu

    def rect(shape):
        return f"RECT {shape.left * dbu:.3f} {shape.bottom * dbu:.3f} {shape.right * dbu:.3f} {shape.top * dbu:.3f} ;"

    ports = pins(cell, kit)
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
             "  SYMMETRY X Y ;"]
    for net in sorted(ports):
        use = "GROUND" if net in GROUNDS else "POWER" if net in POWERS else "SIGNAL"
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal, shape in ports[net]:
            lines += [f"      LAYER {metal} ;", f"        {rect(shape)}"]
        lines += ["    END", f"  END {net}"]

    lines.append("  OBS")
    for metal in METALS:
        index = layout.find_layer(*tech.layer(metal, kit))
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for _, (pin_metal, shape) in ((net, entry) for net in ports for entry in ports[net]):
            if pin_metal == metal:
                region -= db.Region(shape)
        if region.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        for piece in region.decompose_trapezoids_to_region(db.TrapezoidDecompositionMode.TD_simple.to_i()).each():
            if not piece.is_box():
                raise ValueError(f"{cell.name} has {metal} that is not Manhattan at {piece.bbox()}")
            lines.append(f"      {rect(piece.bbox())}")
    lines += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="anistage.layout.lef")
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    for path in args.gds:
        layout = db.Layout()
        layout.read(str(path))
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path}: {len(tops)} top cells, not one")
        written = write(tops[0], args.out / f"{tops[0].name}.lef", args.kit)
        print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
