# ---------------------------------------------------------------------------
# guard_ring.py  Closed tap ring around every thick-oxide transistor
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from anistage.checks.gds import GdsError, load
from anistage.layout import tech

PASS, FAIL, ERROR = 0, 1, 2

NEEDS = {
    "n": "a ring of tap and psdm outside nwell",
    "p": "a ring of tap and nsdm inside nwell",
}


class GuardRingError(RuntimeError):
    pass


class NoTransistor(GuardRingError):
    pass


class FolderError(GuardRingError):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    """One thick-oxide transistor (a diffusion island with its gates) and what encloses it."""

    kind: str       # "n", "p", or "" when the implant leaves it open
    x: float        # centre of the island bbox, um
    y: float
    reason: str     # empty when a closed ring of the right tap encloses it

    @property
    def ringed(self):
        return not self.reason

    def __str__(self):
        device = f"{self.kind}fet" if self.kind else "transistor"
        return f"{device} at ({self.x:.3f}, {self.y:.3f}) um: {self.reason or 'ringed'}"


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------

def flat(layout, cell, name):
    """Every shape of a kit layer in cell and below it, flattened into one region."""
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ---------------------------------------------------------------------------
# The check
# ---------------------------------------------------------------------------

def survey(path, top=None):
    """A Finding for every thick-oxide transistor in a GDS, ringed or not, left to right."""
    layout, cell = load(path, top)
    shapes = {name: flat(layout, cell, name) for name in ("diff", "poly", "hvi", "tap", "nsdm", "psdm", "nwell")}

    # transistors
    gates = shapes["poly"] & shapes["diff"] & shapes["hvi"]
    islands = shapes["diff"].merged().interacting(gates)
    if islands.is_empty():
        raise NoTransistor(f"{path}: no thick-oxide transistor found in {cell.name} (no poly over diff under hvi)")

    # Islands are matched by value across the selections below. The selections return
    # the merged island polygons unchanged, so set membership is exact.
    n_type = set(islands.overlapping(shapes["nsdm"]).each())
    p_type = set(islands.overlapping(shapes["psdm"]).each())

    # rings
    tap = shapes["tap"]
    p_tap = (tap & shapes["psdm"]) - shapes["nwell"]
    n_tap = tap & shapes["nsdm"] & shapes["nwell"]
    enclosed = {
        "n": set(islands.inside(p_tap.holes()).each()),
        "p": set(islands.inside(n_tap.holes()).each()),
        "":  set(islands.inside(tap.holes()).each()),
    }

    findings = []
    for island in islands.each():
        if island in n_type and island in p_type:
            kind, reason = "", "its diffusion is under both nsdm and psdm, so its type is unknown"
        elif island in n_type or island in p_type:
            kind = "n" if island in n_type else "p"
            if island in enclosed[kind]:
                reason = ""
            elif island in enclosed[""]:
                reason = f"only a tap ring of the wrong type encloses it ({kind}fet needs {NEEDS[kind]})"
            else:
                reason = "no closed tap ring encloses it"
        else:
            kind, reason = "", "its diffusion is under neither nsdm nor psdm, so its type is unknown"
        box = island.bbox()
        x = (box.left + box.right) / 2 * layout.dbu
        y = (box.bottom + box.top) / 2 * layout.dbu
        findings.append(Finding(kind, round(x, 4), round(y, 4), reason))
    return sorted(findings, key=lambda finding: (finding.x, finding.y))


def check(path, top=None):
    """The thick-oxide transistors of a GDS that lack a closed ring of the right tap."""
    return [finding for finding in survey(path, top) if not finding.ringed]


def gds_files(folder):
    """Every .gds file directly in a folder, sorted by name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FolderError(f"{folder}: no such folder")
    paths = sorted(path for path in folder.glob("*.gds") if path.is_file())
    if not paths:
        raise FolderError(f"{folder}: no .gds file in it")
    return paths


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report(path, top=None, output=None, errors=None):
    """Print the transistors of one GDS that lack a ring and a summary, and return the exit status."""
    output, errors = output or sys.stdout, errors or sys.stderr
    try:
        findings = survey(path, top)
    except (GuardRingError, GdsError, tech.KitError) as error:
        print(error, file=errors)
        return ERROR

    failed = [finding for finding in findings if not finding.ringed]
    for finding in failed:
        print(f"{path}: {finding}", file=output)
    total = _count(len(findings), "thick-oxide transistor")
    if failed:
        print(f"{path}: fail, {len(failed)} of {total} without a closed guard ring", file=output)
        return FAIL
    print(f"{path}: pass, {total} in a closed guard ring", file=output)
    return PASS


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m anistage.checks.guard_ring",
        description="Check that a closed tap ring of the right type encloses every thick-oxide transistor.")
    parser.add_argument("files", nargs="*", type=Path, metavar="FILE.gds", help="GDS file to check")
    parser.add_argument("--top", metavar="NAME", help="cell to check (default: the single top cell)")
    parser.add_argument("--all", dest="folders", action="append", type=Path, default=[], metavar="FOLDER",
                        help="check every .gds file in FOLDER")
    args = parser.parse_args(argv)
    if not args.files and not args.folders:
        parser.error("no GDS file given (name files or use --all FOLDER)")
    if args.top and args.folders:
        parser.error("--top names the cell of one file, so it can't be used with --all")

    status = PASS
    paths = list(args.files)
    for folder in args.folders:
        try:
            paths += gds_files(folder)
        except FolderError as error:
            print(error, file=sys.stderr)
            status = ERROR
    for path in paths:
        status = max(status, report(path, args.top))
    return status


if __name__ == "__main__":
    sys.exit(main())
