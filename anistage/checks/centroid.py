# ---------------------------------------------------------------------------
# centroid.py  Common-centroid check of the MiM capacitor array
# ---------------------------------------------------------------------------

import argparse
import collections
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

from anistage.checks.gds import GdsError, load
from anistage.layout import tech

PASS, FAIL, ERROR = 0, 1, 2

# capacitor: (top net, bottom net)
CAPACITORS = {
    "Csp": ("topp", "csp"),
    "Cfp": ("topp", "cfp"),
    "Csn": ("topn", "csn"),
    "Cfn": ("topn", "cfn"),
}
DUMMY = ("vss", "vss")
HALVES = {"p": ("Csp", "Cfp"), "n": ("Csn", "Cfn")}

LIMIT = 0.010       # um between two centroids that must coincide

LABEL_METALS = ("met2", "met3", "met4")
SIDES = ("left", "right", "below", "above")
SIDE_WORDS = {"left": "to its left", "right": "to its right", "below": "below it", "above": "above it"}

# Relative change of a unit's capacitance at (dx, dy) um from the centre of the unit bounding box
GRADIENTS = {
    "x":         ("1 % per 100 um in x", lambda dx, dy: 0.01 * dx / 100),
    "y":         ("1 % per 100 um in y", lambda dx, dy: 0.01 * dy / 100),
    "quadratic": ("1 % per (100 um)^2 from the centre", lambda dx, dy: 0.01 * (dx * dx + dy * dy) / 100 ** 2),
}


class CentroidError(RuntimeError):
    pass


class NoUnit(CentroidError):
    pass


@dataclasses.dataclass
class Unit:
    """One MiM unit: a capm rectangle, the nets of its two plates and the capacitor they make."""

    box: db.Box             # capm, in database units
    x: float                # centre, um
    y: float
    top: str = None         # net name, None while unnamed
    bottom: str = None
    capacitor: str = ""     # a key of CAPACITORS, "dummy", or "" when the plates fit neither

    @property
    def active(self):
        return self.capacitor in CAPACITORS

    @property
    def at(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"

    def __str__(self):
        kind = self.capacitor or "unit"
        return f"{kind} unit at {self.at}"


@dataclasses.dataclass
class Survey:
    path: Path
    cell: str
    units: list
    capacitors: dict        # name: [Unit]
    centroids: dict         # capacitor or half: (x, y) um
    gradients: dict         # gradient: {"p": Csp/Cfp - 1, "n": Csn/Cfn - 1, "pn": half p / half n - 1}
    failures: list


# ---------------------------------------------------------------------------
# Reading the layout
# ---------------------------------------------------------------------------

def labels(layout, cell):
    """[(metal, text, point)] of the port labels in the cell itself, on each metal's label and pin layers."""
    found = []
    for metal in LABEL_METALS:
        for purpose in ("label", "pin"):
            index = layout.find_layer(*tech.layer(f"{metal}.{purpose}"))
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.append((metal, shape.text_string, shape.text_trans.disp))
    return sorted(found, key=lambda label: (label[1], label[2].x, label[2].y, label[0]))


# ---------------------------------------------------------------------------
# Connectivity
# ---------------------------------------------------------------------------

class Nets:
    """The nets of a flattened cell, traced by KLayout's LayoutToNetlist from capm and met4 down to met1 with via3
    split at the capm edge, so that via3 on capm joins the top plate to met4 and via3 elsewhere joins met4 to met3."""

    CONDUCTORS = ("capm", "met4", "met3", "met2", "met1")

    def __init__(self, layout, cell):
        index = {name: layout.layer(*tech.layer(name)) for name in self.CONDUCTORS + ("via3", "via2", "via")}
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_layer(index[name], name) for name in index}

        via3 = self.layers.pop("via3")
        self.layers["via3_on"] = via3 & self.layers["capm"]
        self.layers["via3_off"] = via3 - self.layers["capm"]
        for name in ("via3_on", "via3_off"):
            self.l2n.register(self.layers[name], name)

        for region in self.layers.values():
            self.l2n.connect(region)
        for lower, via, upper in (("capm", "via3_on", "met4"), ("met3", "via3_off", "met4"),
                                  ("met2", "via2", "met3"), ("met1", "via", "met2")):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])
        self.l2n.extract_netlist()

    def at(self, name, point):
        """The cluster id of the net of a layer's shape at a point (dbu), or None where the layer is empty."""
        net = self.l2n.probe_net(self.layers[name], point)
        return None if net is None else net.cluster_id


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def neighbour(unit, other, side):
    """Whether other is a neighbour of unit on one side.

    The facing edge of other lies beyond that side of unit's box, parallel to it, across a gap of zero up to
    unit's own width (left, right) or height (below, above), and other's span along that edge, edges included,
    reaches unit's centre line.
    """
    a, b = unit.box, other.box
    if side in ("left", "right"):
        gap = b.left - a.right if side == "right" else a.left - b.right
        return 0 <= gap <= a.width() and 2 * b.bottom <= a.bottom + a.top <= 2 * b.top
    gap = b.bottom - a.top if side == "above" else a.bottom - b.top
    return 0 <= gap <= a.height() and 2 * b.left <= a.left + a.right <= 2 * b.right


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def ratio_errors(capacitors, centre, gradient):
    """Csp/Cfp - 1, Csn/Cfn - 1 and half p over half n - 1, each unit weighted by 1 + the gradient at its centre."""
    value = {name: sum(1 + gradient(unit.x - centre[0], unit.y - centre[1]) for unit in units)
             for name, units in capacitors.items()}
    return {
        "p": value["Csp"] / value["Cfp"] - 1,
        "n": value["Csn"] / value["Cfn"] - 1,
        "pn": (value["Csp"] + value["Cfp"]) / (value["Csn"] + value["Cfn"]) - 1,
    }


def _um(value):
    return f"{value:.3f}"


def _point(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# ---------------------------------------------------------------------------
# The check
# ---------------------------------------------------------------------------

def survey(path, top=None):
    """Every MiM unit of a GDS with its plates' nets, the capacitors they make, and what fails."""
    layout, cell = load(path, top)
    ports = labels(layout, cell)
    cell.flatten(True)
    dbu = layout.dbu
    failures = []

    # units
    capm = layout.find_layer(*tech.layer("capm"))
    polygons = [] if capm is None else list(db.Region(cell.begin_shapes_rec(capm)).merged().each())
    if not polygons:
        raise NoUnit(f"{path}: no MiM unit found in {cell.name} (no capm shape)")
    units = []
    for polygon in sorted(polygons, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        box = polygon.bbox()
        centre = box.center()
        if not polygon.is_box():
            failures.append(f"capm at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um is not a rectangle")
            continue
        units.append(Unit(box, (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu))
    if not units:
        raise NoUnit(f"{path}: no MiM unit found in {cell.name} (no capm shape is a rectangle: "
                     f"{'; '.join(failures)})")

    sizes = collections.Counter((unit.box.width(), unit.box.height()) for unit in units)
    (width, height), _ = sizes.most_common(1)[0]
    for unit in units:
        if (unit.box.width(), unit.box.height()) != (width, height):
            failures.append(f"unit at {unit.at} is {_um(unit.box.width() * dbu)} x {_um(unit.box.height() * dbu)} um,"
                            f" unlike the {_um(width * dbu)} x {_um(height * dbu)} um of the others")

    # nets and their labels
    nets = Nets(layout, cell)
    names = collections.defaultdict(set)        # net: label texts
    marks = collections.defaultdict(dict)       # label text: {net: label point}
    for metal, text, point in ports:
        net = nets.at(metal, point)
        if net is None:
            failures.append(f"label {text} at {_point((point.x * dbu, point.y * dbu))} is on no {metal} shape")
            continue
        names[net].add(text)
        marks[text].setdefault(net, point)

    plates = collections.defaultdict(list)      # net: [(unit, plate)]
    for unit in units:
        centre = unit.box.center()
        top_net, bottom_net = nets.at("capm", centre), nets.at("met3", centre)
        plates[top_net].append((unit, "top"))
        if bottom_net is None:
            failures.append(f"unit at {unit.at} has no met3 bottom plate under its centre")
        else:
            plates[bottom_net].append((unit, "bottom"))
        for plate, net in (("top", top_net), ("bottom", bottom_net)):
            if len(names.get(net, ())) == 1:
                setattr(unit, plate, next(iter(names[net])))

    for net, members in plates.items():
        unit, plate = members[0]
        others = f", as are {_count(len(members) - 1, 'other plate')}" if len(members) > 1 else ""
        if not names.get(net):
            failures.append(f"the {plate} plate of the unit at {unit.at} is on a net with no label{others}")
        elif len(names[net]) > 1:
            joined = " and ".join(sorted(names[net]))
            failures.append(f"the {plate} plate of the unit at {unit.at} is on one net with the labels {joined}{others}")
    for text, where in sorted(marks.items()):
        if len(where) > 1:
            places = []
            for net, point in where.items():
                if plates.get(net):
                    places.append(f"the unit at {plates[net][0][0].at}")
                else:
                    places.append(f"the label at {_point((point.x * dbu, point.y * dbu))}")
            failures.append(f"label {text} is on {len(where)} nets, those of {' and '.join(places)}")

    # capacitors
    pairs = {plates: name for name, plates in CAPACITORS.items()}
    pairs[DUMMY] = "dummy"
    for unit in units:
        if unit.top is None or unit.bottom is None:
            continue
        unit.capacitor = pairs.get((unit.top, unit.bottom), "")
        if not unit.capacitor:
            failures.append(f"unit at {unit.at} has its top plate on {unit.top} and its bottom plate on"
                            f" {unit.bottom}, which is no capacitor of the array")
    capacitors = {name: [unit for unit in units if unit.capacitor == name] for name in CAPACITORS}

    counts = {name: len(members) for name, members in capacitors.items()}
    for name, count in counts.items():
        if not count:
            failures.append(f"{name} has no unit")
    if len(set(counts.values())) > 1:
        listed = ", ".join(f"{name} {count}" for name, count in counts.items())
        failures.append(f"unequal unit counts: {listed}")

    # centroids
    centroids = {name: centroid(members) for name, members in capacitors.items() if members}
    for half, (sampling, feedback) in HALVES.items():
        if sampling in centroids and feedback in centroids:
            centroids[half] = centroid(capacitors[sampling] + capacitors[feedback])
            apart = distance(centroids[sampling], centroids[feedback])
            if round(apart, 6) > LIMIT:
                failures.append(f"half {half}: the centroids of {sampling} and {feedback} are {apart:.4f} um apart,"
                                f" more than {LIMIT:.3f} um")
    if "p" in centroids and "n" in centroids:
        apart = distance(centroids["p"], centroids["n"])
        if round(apart, 6) > LIMIT:
            failures.append(f"the centroids of half p {_point(centroids['p'])} and half n {_point(centroids['n'])}"
                            f" are {apart:.4f} um apart, more than {LIMIT:.3f} um")

    # neighbours
    for unit in units:
        if not unit.active:
            continue
        for side in SIDES:
            if not any(neighbour(unit, other, side) for other in units if other is not unit):
                failures.append(f"{unit} has no unit {SIDE_WORDS[side]}")

    # gradients
    gradients = {}
    if all(counts.values()):
        left = min(unit.box.left for unit in units)
        right = max(unit.box.right for unit in units)
        bottom = min(unit.box.bottom for unit in units)
        top_edge = max(unit.box.top for unit in units)
        centre = ((left + right) / 2 * dbu, (bottom + top_edge) / 2 * dbu)
        gradients = {name: ratio_errors(capacitors, centre, gradient) for name, (_, gradient) in GRADIENTS.items()}

    return Survey(Path(path), cell.name, units, capacitors, centroids, gradients, failures)


def check(path, top=None):
    """The reasons a GDS fails the common-centroid check, none when it passes."""
    return survey(path, top).failures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _ppm(value):
    # rounded first so that a figure of -1e-17 prints as +0.000
    return f"{round(value * 1e6, 3) + 0.0:+.3f} ppm"


def report(path, top=None, output=None, errors=None):
    """Print the capacitors, gradient figures and failures of one GDS, and return the exit status."""
    output, errors = output or sys.stdout, errors or sys.stderr
    try:
        found = survey(path, top)
    except (CentroidError, GdsError, tech.KitError) as error:
        print(error, file=errors)
        return ERROR

    for name, members in found.capacitors.items():
        where = f"centroid {_point(found.centroids[name])}" if members else "no centroid"
        print(f"{path}: {name} {_count(len(members), 'unit')}, {where}", file=output)
    dummies = sum(unit.capacitor == "dummy" for unit in found.units)
    print(f"{path}: {_count(dummies, 'dummy unit')}", file=output)

    if found.gradients:
        for name, figures in found.gradients.items():
            print(f"{path}: {name} gradient ({GRADIENTS[name][0]}): Csp/Cfp-1 {_ppm(figures['p'])},"
                  f" Csn/Cfn-1 {_ppm(figures['n'])}, half p/n-1 {_ppm(figures['pn'])}", file=output)
    else:
        print(f"{path}: no gradient figures, as a capacitor has no unit", file=output)

    for reason in found.failures:
        print(f"{path}: {reason}", file=output)
    if found.failures:
        print(f"{path}: fail, {_count(len(found.failures), 'reason')}", file=output)
        return FAIL
    units = len(found.capacitors["Csp"])
    print(f"{path}: pass, 4 capacitors of {_count(units, 'unit')} on common centroids within {LIMIT:.3f} um",
          file=output)
    return PASS


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m anistage.checks.centroid",
        description="Check that Cs and Cf of both halves share one centroid in the MiM array.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds", help="GDS file to check")
    parser.add_argument("--top", metavar="NAME", help="cell to check (default: the single top cell)")
    args = parser.parse_args(argv)

    status = PASS
    for path in args.files:
        status = max(status, report(path, args.top))
    return status


if __name__ == "__main__":
    sys.exit(main())
