# ---------------------------------------------------------------------------
# gds.py  Reading the GDS that the layout checks judge
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"     # HEADER record: 6 bytes, type 00, 2-byte integer


class GdsError(RuntimeError):
    pass


class MissingGds(GdsError):
    pass


class UnreadableGds(GdsError):
    pass


class TopCellError(GdsError):
    pass


def load(path, top=None):
    """The layout of a GDS file and the cell to check in it."""
    path = Path(path)
    if not path.exists():
        raise MissingGds(f"{path}: no such file")
    if not path.is_file():
        raise MissingGds(f"{path}: not a file")

    # KLayout reads CIF, DXF and other formats by content, so a text file named .gds can
    # load without complaint. The GDSII header record is checked here to avoid that.
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise UnreadableGds(f"{path}: can't be read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise UnreadableGds(f"{path}: not a GDSII stream, as it does not start with a HEADER record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        message = str(error).split(", in file:")[0].removesuffix(" in Layout.read")
        raise UnreadableGds(f"{path}: unreadable GDS ({message})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise TopCellError(f"{path}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise TopCellError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise TopCellError(f"{path}: several top cells ({names}), so one must be named with --top")
    return layout, tops[0]
