# ---------------------------------------------------------------------------
# lookup.py  Interpolation and gm/ID look-ups in the sweep tables
# ---------------------------------------------------------------------------

import argparse
import functools
import math
import sys
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from ..layout import tech
from .sweep import CORNERS, DEVICES, KIT, NOISE, QUANTITIES, table_name

ROOT = Path(__file__).resolve().parents[2] / "build" / "gmid"

AXES    = ("L", "VGS", "VDS", "VSB")
UNITS   = {"L": "um", "VGS": "V", "VDS": "V", "VSB": "V"}
ARRAYS  = ("kit", "corner", "device", *AXES, "TEMP", "W", *QUANTITIES)
TOLERANCE = 1e-9

# Two stored lengths closer than this are the two sides of a model bin edge
EDGE_GAP = 1e-3  # um


class TableError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def load(corner="tt", device="nfet_g5v0d10v5", kit=KIT, root=None):
    """The table of one device at one corner, as built by `make tables`."""
    tech.kit_root(kit)
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}'; the corners are {', '.join(CORNERS)}")
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}'; the devices are {', '.join(DEVICES)}")
    path = Path(root or ROOT) / table_name(corner, device)
    if not path.is_file():
        raise TableError(f"there is no gm/ID table {path}; run `make tables` to build it")
    stat = path.stat()
    return _read(str(path), stat.st_mtime_ns, stat.st_size, corner, device, kit)


# mtime and size are part of the cache key, so a rebuilt table is read again
@functools.lru_cache(maxsize=32)
def _read(path, mtime, size, corner, device, kit):
    return Table(Path(path), corner, device, kit)


def read_npz(path, kind, required, expected):
    """The arrays of a table file, refused when unreadable, incomplete or of another kit, corner or device."""
    try:
        with np.load(path, allow_pickle=False) as stored:
            data = {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable {kind} table ({error}); run `make tables`") from None
    missing = [name for name in required if name not in data]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}; run `make tables` to rebuild it")
    for name, value in expected.items():
        if str(data[name]) != value:
            raise TableError(f"{path} holds {name} {data[name]}, not {value}")
    return data


class Table:
    def __init__(self, path, corner, device, kit):
        data = read_npz(path, "gm/ID", ARRAYS, {"kit": kit, "corner": corner, "device": device})
        shape = tuple(data[name].size for name in ("TEMP", *AXES))
        for name in QUANTITIES:
            if data[name].shape != shape:
                raise TableError(f"{path}: {name} has shape {data[name].shape}, the axes give {shape}")
        self.noise = all(name in data for name in (*NOISE, "FNOISE", "EF"))
        for name in NOISE if self.noise else ():
            if data[name].shape != shape:
                raise TableError(f"{path}: {name} has shape {data[name].shape}, the axes give {shape}")
        self.path = path
        self.corner = corner
        self.device = device
        self.kit = kit
        self.data = data
        self.width = float(data["W"])
        self.temperatures = tuple(float(value) for value in data["TEMP"])

    def __repr__(self):
        return f"Table({self.corner}, {self.device}, {self.path})"

    # -----------------------------------------------------------------------
    # Interpolation
    # -----------------------------------------------------------------------

    def temperature_index(self, temp):
        if temp is None:
            if len(self.temperatures) == 1:
                return 0
            raise TableError(f"the {self.corner} table holds {self._temperature_list()}; "
                             f"a temperature must be named")
        for index, stored in enumerate(self.temperatures):
            if abs(stored - temp) < TOLERANCE:
                return index
        raise TableError(f"the {self.corner} table holds {self._temperature_list()}, not {temp:g} C; "
                         f"temperatures are not interpolated")

    def _temperature_list(self):
        return " and ".join(f"{value:g}" for value in self.temperatures) + " C"

    def _inside(self, name, value):
        axis = self.data[name]
        low, high = axis[0], axis[-1]
        if not (low - TOLERANCE <= value <= high + TOLERANCE):
            raise TableError(f"{name} = {value:g} {UNITS[name]} is outside the swept range "
                             f"{low:g} to {high:g} {UNITS[name]} of {self.corner} {self.device}")
        return axis

    def _bracket(self, name, value):
        """Indices and weights of linear interpolation along one axis."""
        axis = self._inside(name, value)
        if axis.size == 1:
            return [0], np.array([1.0])
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        fraction = min(max(fraction, 0.0), 1.0)
        return [index, index + 1], np.array([1.0 - fraction, fraction])

    def curve(self, name, l, vds, vsb=0.0, temp=None):
        """A stored quantity over the VGS axis at one L, VDS and VSB: splined in L, linear in VDS, and between
        stored VSB taken at the same overdrive (across_bulks)."""
        t = self.temperature_index(temp)
        if name in NOISE and not self.noise:
            raise TableError(f"{self.path} holds no noise")
        if name not in QUANTITIES + NOISE:
            raise TableError(f"no quantity '{name}'; the table holds {', '.join(QUANTITIES + NOISE)}")
        lengths = self._inside("L", l)
        self._inside("VSB", vsb)
        segment = length_segment(lengths, l)
        drains, drain_weights = self._bracket("VDS", vds)
        names = (name, "vth")
        block = np.stack([self.data[one][t][segment][:, :, drains] for one in names])    # (Q, L, VGS, VDS, VSB)
        values = np.einsum("qlgdb,d->lbqg", block, drain_weights)
        values = across_lengths(lengths[segment], values.reshape(values.shape[0], -1), l).reshape(values.shape[1:])
        return across_bulks(self.data["VSB"], self.data["VGS"], values[:, :1], values[:, 1], vsb,
                            (0,) if name in NOISE else ())[0]

    def _at(self, curve, vgs):
        self._bracket("VGS", vgs)
        return float(PchipInterpolator(self.data["VGS"], curve)(vgs))

    def value(self, name, l, vgs, vds, vsb=0.0, temp=None):
        """A stored quantity (per um where it scales with W), or id_w, gm_id, gm_gds or ft (Hz), at one bias."""
        bias = (l, vgs, vds, vsb, temp)
        if name == "id_w":
            name = "id"
        if name == "gm_id":
            return self.value("gm", *bias) / self.value("id", *bias)
        if name == "gm_gds":
            return self.value("gm", *bias) / self.value("gds", *bias)
        if name == "ft":
            return self.value("gm", *bias) / (2 * math.pi * self.value("cgg", *bias))
        return self._at(self.curve(name, l, vds, vsb, temp), vgs)

    # -----------------------------------------------------------------------
    # gm/ID look-ups
    # -----------------------------------------------------------------------

    def inversion_branch(self, l, vds, vsb=0.0, temp=None):
        """VGS and gm/ID from the last gm/ID peak up to full VGS, where gm/ID falls steadily.

        Below that peak gm/ID is flat with a bump near VT and, for L of 2 um and
        more, climbs again toward VGS = 0, so a gm/ID there has several VGS.
        """
        gm = self.curve("gm", l, vds, vsb, temp)
        current = self.curve("id", l, vds, vsb, temp)
        valid = (current > 0) & (gm > 0)
        where = f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        if not valid[-1]:
            raise TableError(f"gm/ID is undefined at full VGS at {where}")
        ratio = np.where(valid, gm / np.where(valid, current, 1.0), -np.inf)
        start = ratio.size - 1
        while start > 0 and valid[start - 1] and ratio[start - 1] > ratio[start]:
            start -= 1
        if start == ratio.size - 1:
            raise TableError(f"gm/ID does not fall with VGS at {where}")
        return self.data["VGS"][start:], ratio[start:], gm, current

    def vgs(self, gm_id, l, vds, vsb=0.0, temp=None):
        """VGS at which the device runs at gm_id (1/V), on the moderate/strong-inversion branch."""
        gates, ratios, gm, current = self.inversion_branch(l, vds, vsb, temp)
        if not (ratios[-1] - TOLERANCE <= gm_id <= ratios[0] + TOLERANCE):
            raise TableError(f"gm/ID = {gm_id:g} 1/V is outside the reachable range {ratios[-1]:.4g} to "
                             f"{ratios[0]:.4g} 1/V at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        exact = np.nonzero(np.abs(ratios - gm_id) <= TOLERANCE)[0]
        if exact.size:
            return float(gates[exact[0]])
        index = int(np.nonzero(ratios > gm_id)[0][-1])
        gm_curve = PchipInterpolator(self.data["VGS"], gm)
        id_curve = PchipInterpolator(self.data["VGS"], current)
        return brentq(lambda vgs: gm_curve(vgs) / id_curve(vgs) - gm_id, gates[index], gates[index + 1],
                      xtol=1e-12, rtol=1e-12)

    def at_gm_id(self, gm_id, l, vds, vsb=0.0, temp=None):
        """{vgs, id_w (A/um), gm_gds, ft (Hz), and every stored quantity} at one gm/ID."""
        vgs = self.vgs(gm_id, l, vds, vsb, temp)
        found = {"vgs": vgs}
        for name in QUANTITIES:
            found[name] = self.value(name, l, vgs, vds, vsb, temp)
        found["id_w"] = found["id"]
        found["gm_id"] = found["gm"] / found["id"]
        found["gm_gds"] = found["gm"] / found["gds"]
        found["ft"] = found["gm"] / (2 * math.pi * found["cgg"])
        return found

    def quantity_at_gm_id(self, name, gm_id, l, vds, vsb=0.0, temp=None):
        vgs = self.vgs(gm_id, l, vds, vsb, temp)
        return self.value(name, l, vgs, vds, vsb, temp)


# ---------------------------------------------------------------------------
# Length interpolation
# ---------------------------------------------------------------------------

def length_segment(lengths, l):
    """The slice of stored lengths in the model bin of l.

    The sweep stores each bin edge twice, just short of it and at it, and the
    pair splits the length axis. A length at an edge belongs to the upper bin,
    as in ngspice.
    """
    stored = tuple(lengths.tolist())
    segments = _segments(stored)
    for start, stop in reversed(segments):
        if stored[start] <= l + TOLERANCE:
            return slice(start, stop)
    return slice(*segments[0])


@functools.lru_cache(maxsize=64)
def _segments(lengths):
    starts = [0] + [index + 1 for index in range(len(lengths) - 1) if lengths[index + 1] - lengths[index] < EDGE_GAP]
    return tuple(zip(starts, starts[1:] + [len(lengths)]))


@functools.lru_cache(maxsize=64)
def _spline_basis(lengths):
    """1/L in rising order, and the spline coefficients (power, interval, length) that each length contributes."""
    inverse = 1.0 / np.array(lengths[::-1])
    return inverse, CubicSpline(inverse, np.eye(len(lengths)), bc_type="not-a-knot").c[..., ::-1]


def across_lengths(lengths, values, l):
    """values (stored lengths first) at the length l, a cubic spline in 1/L inside the model bin of l.

    Columns that are positive at every length of the bin are splined as their
    logarithm, the rest as they are.
    """
    segment = length_segment(lengths, l)
    block = np.asarray(values)[segment]
    if block.shape[0] == 1:
        return block[0]

    # the spline is linear in the stored values, so it reduces to one weight a length
    inverse, coefficients = _spline_basis(tuple(lengths[segment].tolist()))
    interval = min(max(int(np.searchsorted(inverse, 1.0 / l, side="right")) - 1, 0), inverse.size - 2)
    step = 1.0 / l - inverse[interval]
    cubic, square, linear, constant = coefficients[:, interval]
    weights = ((cubic * step + square) * step + linear) * step + constant

    flat = block.reshape(block.shape[0], -1)
    positive = (flat > 0).all(axis=0)
    shaped = np.log(flat, out=flat.astype(float), where=positive)
    found = weights @ shaped
    return np.exp(found, out=found, where=positive).reshape(block.shape[1:])


# ---------------------------------------------------------------------------
# Bulk interpolation
# ---------------------------------------------------------------------------

def across_bulks(bulks, gates, values, vth, vsb, first_only=()):
    """(Q, VGS) curves at vsb from curves at each stored VSB, values (VSB, Q, VGS) and vth (VSB, VGS).

    The body effect moves the threshold, so curves at two stored VSB are compared at the same overdrive:
    each is read at VGS - vth(vsb) + its own vth and the two are blended linearly in VSB. vth(vsb) is the
    polynomial through every stored VSB. Linear interpolation at one VGS put id 30 to 120 % high for a
    cascode in moderate inversion at VSB = 0.3 V, where this holds 2.4 %. The rows in first_only were swept
    at the first stored VSB alone and repeated, so they are read there at the same overdrive.
    """
    bulks = np.asarray(bulks, dtype=float)
    values = np.asarray(values, dtype=float)
    if bulks.size == 1:
        return values[0]
    exact = np.nonzero(np.abs(bulks - vsb) <= TOLERANCE)[0]
    if exact.size:
        return values[exact[0]]
    others = lambda index: [other for other in range(bulks.size) if other != index]
    basis = [math.prod((vsb - bulks[other]) / (bulks[index] - bulks[other]) for other in others(index))
             for index in range(bulks.size)]
    target = np.tensordot(basis, vth, axes=1)
    index = min(max(int(np.searchsorted(bulks, vsb, side="right")) - 1, 0), bulks.size - 2)
    fraction = (vsb - bulks[index]) / (bulks[index + 1] - bulks[index])
    rows = np.arange(values.shape[1])
    first = np.isin(rows, first_only)
    found = np.zeros(values.shape[1:])
    for bulk, weight in ((index, 1.0 - fraction), (index + 1, fraction)):
        for picked, source in ((~first, bulk), (first, 0)):
            if not picked.any():
                continue
            found[picked] += weight * shifted(gates, values[source, picked], gates - target + vth[source])
    return found


def shifted(gates, curves, positions):
    """Each of the curves (rows over gates) read at positions, linearly, and as its logarithm where it is
    positive throughout; positions outside the gates take the end values."""
    positions = np.clip(positions, gates[0], gates[-1])
    index = np.clip(np.searchsorted(gates, positions, side="right") - 1, 0, gates.size - 2)
    fraction = (positions - gates[index]) / (gates[index + 1] - gates[index])
    positive = (curves > 0).all(axis=1)
    shaped = np.log(curves, out=curves.astype(float), where=positive[:, None])
    found = shaped[:, index] * (1.0 - fraction) + shaped[:, index + 1] * fraction
    found[positive] = np.exp(found[positive])
    return found


# ---------------------------------------------------------------------------
# Transmission-gate switches
# ---------------------------------------------------------------------------

SWITCH_ARRAYS = ("kit", "corner", "LEVEL", "TEMP", "W", "L", "g_n", "g_p", "c_n_on", "c_p_on", "c_n_off", "c_p_off")


def load_switch(corner="tt", kit=KIT, root=None):
    """The transmission-gate table of one corner, as built by `make tables`."""
    tech.kit_root(kit)
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}'; the corners are {', '.join(CORNERS)}")
    path = Path(root or ROOT) / table_name(corner, "switch")
    if not path.is_file():
        raise TableError(f"there is no switch table {path}; run `make tables` to build it")
    stat = path.stat()
    return _read_switch(str(path), stat.st_mtime_ns, stat.st_size, corner, kit)


@functools.lru_cache(maxsize=16)
def _read_switch(path, mtime, size, corner, kit):
    return SwitchTable(Path(path), corner, kit)


class SwitchTable:
    """On-conductance and drain capacitance per um of a gate of equal nfet and pfet widths."""

    def __init__(self, path, corner, kit):
        data = read_npz(path, "switch", SWITCH_ARRAYS, {"kit": kit, "corner": corner})
        self.path, self.corner, self.data = path, corner, data
        self.temperatures = tuple(float(value) for value in data["TEMP"])
        self.length = float(data["L"])

    def _row(self, name, temp, level):
        matches = [index for index, stored in enumerate(self.temperatures) if abs(stored - temp) < TOLERANCE]
        if not matches:
            raise TableError(f"the {self.corner} switch table holds {', '.join(f'{t:g}' for t in self.temperatures)} C, "
                             f"not {temp:g} C")
        levels = self.data["LEVEL"]
        if not levels[0] - TOLERANCE <= level <= levels[-1] + TOLERANCE:
            raise TableError(f"level {level:g} V is outside the swept range {levels[0]:g} to {levels[-1]:g} V")
        return float(np.interp(level, levels, self.data[name][matches[0]]))

    def conductance(self, temp, level):
        """S per um of each device's width, both devices on."""
        return self._row("g_n", temp, level) + self._row("g_p", temp, level)

    def capacitance(self, temp, level, state):
        """F per um of each device's width at one side of the gate, state 'on' or 'off'."""
        if state not in ("on", "off"):
            raise TableError(f"a switch is 'on' or 'off', not {state!r}")
        return self._row(f"c_n_{state}", temp, level) + self._row(f"c_p_{state}", temp, level)

    def worst_conductance(self, temp, low, high):
        """The least conductance over a span of levels, and the level where it falls."""
        levels = self.data["LEVEL"]
        low, high = sorted((low, high))
        inside = [level for level in levels if low - TOLERANCE <= level <= high + TOLERANCE]
        chosen = min([low, high, *inside], key=lambda level: self.conductance(temp, level))
        return self.conductance(temp, chosen), float(chosen)


# ---------------------------------------------------------------------------
# Curve table
# ---------------------------------------------------------------------------

CURVE_GM_ID = (20, 18, 16, 14, 12, 10, 8, 6, 5, 4, 3)


def curve_rows(table, l, vds, vsb=0.0, temp=None, points=CURVE_GM_ID):
    _, ratios, _, _ = table.inversion_branch(l, vds, vsb, temp)
    rows = []
    for gm_id in points:
        if ratios[-1] <= gm_id <= ratios[0]:
            found = table.at_gm_id(gm_id, l, vds, vsb, temp)
            rows.append((found["vgs"], found["gm_id"], found["id_w"] * 1e6, found["gm_gds"], found["ft"] / 1e9))
    return rows


def format_curve(table, l, vds, vsb=0.0, temp=None):
    t = table.temperature_index(temp)
    magnitudes = " (magnitudes)" if table.device.startswith("pfet") else ""
    lines = [f"{table.corner} {table.device}, {table.temperatures[t]:g} C, L = {l:g} um, "
             f"VDS = {vds:g} V, VSB = {vsb:g} V{magnitudes}",
             "",
             "| VGS (V) | gm/ID (1/V) | ID/W (uA/um) | gm/gds | fT (GHz) |",
             "|--------:|------------:|-------------:|-------:|---------:|"]
    for vgs, gm_id, id_w, gain, ft in curve_rows(table, l, vds, vsb, temp):
        lines.append(f"| {vgs:7.3f} | {gm_id:11.1f} | {id_w:#12.4g} | {gain:6.1f} | {ft:#8.3g} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.gmid.lookup",
                                     description="Print a gm/ID curve from the gm/ID tables.")
    parser.add_argument("--curve", nargs=2, metavar=("CORNER", "DEVICE"), required=True)
    parser.add_argument("--l", type=float, required=True, help="gate length (um)")
    parser.add_argument("--vds", type=float, default=1.65, help="V, a magnitude for the pfet")
    parser.add_argument("--vsb", type=float, default=0.0, help="V, a magnitude for the pfet")
    parser.add_argument("--temp", type=float, default=None, help="C, one of the stored temperatures")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--root", type=Path, default=None, help="table folder (build/gmid)")
    args = parser.parse_args(argv)
    corner, device = args.curve
    try:
        table = load(corner, device, args.kit, args.root)
        print(format_curve(table, args.l, args.vds, args.vsb, args.temp))
    except (TableError, tech.KitError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
