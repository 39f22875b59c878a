# ---------------------------------------------------------------------------
# sweep.py  gm/ID tables of the thick-oxide devices
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
import scipy.io
from spicelib import RawRead

from ..layout import mos, tech
from ..parameters import SWITCH_L

KIT      = "sky130A"
LIBRARY  = "libs.tech/combined/sky130.lib.spice"
SPINIT   = "libs.tech/ngspice/spinit"
TEMPLATE = Path(__file__).with_name("sweep.sp.j2")
DONE     = "gmid sweep complete"


class SweepError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Devices, corners and grid
# ---------------------------------------------------------------------------

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
PREFIX  = {"nfet_g5v0d10v5": "xn", "pfet_g5v0d10v5": "xp"}
STRUCT  = {"nfet_g5v0d10v5": "nch", "pfet_g5v0d10v5": "pch"}

CORNERS      = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"tt": (27,), "ss": (-40, 125), "ff": (-40, 125), "sf": (-40, 125), "fs": (-40, 125)}  # C

# The models are binned in L with edges at 0.5, 0.6, 0.8, 1, 2 and 4 um, and a
# length at an edge takes the upper bin. Currents step by up to 16 % across an
# edge, so each edge from 0.6 to 2 um is swept 0.1 nm short as well and the
# look-up splines only inside one bin. The step at 4 um is below 0.2 % in id.
# Note that ngspice's save takes at most 1000 names, 30 a length, so the list
# can hold no more than 33 lengths.
LENGTHS = (0.5, 0.525, 0.55, 0.575, 0.5999,
           0.6, 0.7, 0.7999,
           0.8, 0.85, 0.9, 0.95, 0.9999,
           1.0, 1.1, 1.2, 1.5, 1.9999,
           2.0, 2.5, 3.0, 4.0)  # um

# One finger of 10 um is swept. The model is binned in W as well as L, and the
# OTA's fingers are several um wide, so per-um figures of a 1 um device would
# not carry over to them.
WIDTH   = 10.0  # um
FINGERS = 1

# Each side of the finger gets a whole source or drain strip as the layout draws
# it, so that cdd carries the drain junction.
STRIP = mos.strip_width(tech.rules(KIT)) / 1000  # um

# Transmission-gate switches at the length of the primitive cells, gate at the rail
SWITCH_LENGTH = SWITCH_L            # um
SWITCH_STEP   = 1e-3                # V across a switch for its on-conductance

# ngspice operating-point vectors saved for every device
OPERATING_POINT = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "cds",
                   "cgso", "cgdo", "cgbo", "capbd", "capbs")

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "cds")
SWITCHES   = ("on", "off")
SWITCH_POINT = ("cdd", "cgdo", "capbd")
VOLTAGES   = ("vth", "vdsat")
NOISE      = ("sth", "sfl")

CAPACITANCES = (
    "Capacitances are totals with the overlap capacitances included, as the small-signal AC response shows "
    "them. {cgg} = {cgs} + {cgd} + {cgb}, where {cgs}, {cgd} and {cgb} are the gate-to-terminal capacitances, "
    "positive except where the model gives them slightly negative (the pfet {cgb} in strong "
    "inversion, {cgs} at VDS = 0). {cdd} includes cgdo and the drain junction of one whole strip, "
    "ad = W * {strip:g} um and pd = 2 * (W + {strip:g}) um, and {css} likewise cgso and the source junction. "
    "{cds} is the drain charge per volt at the source, the channel charge that the drain takes when the "
    "source moves.")
CONVENTIONS = (
    "Currents, conductances, capacitances and noise densities are per um of gate width (one finger, "
    "W = 10 um). pfet voltages are magnitudes (VSG, VSD, and VBS as VSB), and currents and conductances are "
    "positive in normal operation for both devices. "
    + CAPACITANCES.format(cgg="cgg", cgs="cgs", cgd="cgd", cgb="cgb", cdd="cdd", css="css", cds="cds",
                          strip=STRIP)
    + " sth is the channel thermal noise and sfl the flicker noise of the drain current in A^2/Hz per um, "
    "swept at VSB = 0 on VDS steps of the noise grid, interpolated linearly in VDS and repeated at every VSB, "
    "sfl at the frequency FNOISE (Hz). The flicker density at f is sfl * (FNOISE / f)^EF, with the exponent "
    "EF (TEMP, L) measured between two frequencies.")
SWITCH_CONVENTIONS = (
    "One nfet and one pfet of W and L, drain and source both at LEVEL (V), gate at the rail that turns them on "
    "(3.3 V for the nfet, 0 for the pfet) and bulk at vss or 3.3 V. g_n and g_p are the on-conductances per um. "
    "c_n_on, c_p_on, c_n_off and c_p_off are the drain capacitances per um with the gate on or off, overlap and "
    "the junction of one whole strip (ad = W * {strip:g} um) included.")
MAT_INFO = (
    "{kit} {device}, corner {corner}, {temperature:g} C, ngspice with the kit's combined models. "
    "Values are for the whole sweep width W = {width:g} um (nf = {fingers}). pfet voltages are magnitudes. "
    + CAPACITANCES.format(cgg="CGG", cgs="CGS", cgd="CGD", cgb="CGB", cdd="CDD", css="CSS",
                          cds="cds, held in the npz table alone,", strip=STRIP)
    + " STH and SFL are the thermal and flicker noise of the drain current in A^2/Hz, SFL at 1 Hz. "
    "The flicker density at f is SFL / f^EF.")


@dataclass(frozen=True)
class Axis:
    start: float
    stop:  float
    step:  float

    def __post_init__(self):
        if abs(self.start + self.step * (self.count - 1) - self.stop) > 1e-9:
            raise ValueError(f"the step {self.step} does not divide {self.start} to {self.stop}")

    @property
    def count(self):
        return int(round((self.stop - self.start) / self.step)) + 1

    def values(self):
        return np.round(self.start + self.step * np.arange(self.count), 9)


@dataclass(frozen=True)
class Grid:
    lengths:           tuple = LENGTHS
    vgs:               Axis  = Axis(0.0, 3.3, 0.025)
    vds:               Axis  = Axis(0.0, 3.3, 0.1)
    vsb:               tuple = (0.0, 0.5, 1.0)
    noise:             bool  = True
    noise_frequencies: tuple = (1.0, 1e3)  # Hz, sfl at the first
    # Noise is swept on a coarser grid, VSB = 0 alone and VDS in 0.3 V steps, because a noise point
    # costs as much as a whole dc sweep row. The stored noise is interpolated linearly in VDS and
    # repeated at every VSB; the budget reads noise only of devices whose source is at their bulk.
    noise_vds:         Axis  = Axis(0.0, 3.3, 0.3)
    noise_vsb:         tuple = (0.0,)
    exponent_bias:     float = 1.65        # V, VGS = VDS of the flicker exponent
    temperatures:      dict  = field(default_factory=lambda: dict(TEMPERATURES))
    level:             Axis  = Axis(0.0, 3.3, 0.05)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def vector(device, index, name):
    return f"@m.{PREFIX[device]}{index}.msky130_fd_pr__{device}[{name}]"


def switch_vector(device, state, name):
    return f"@m.{PREFIX[device]}{state}.msky130_fd_pr__{device}[{name}]"


def noise_vector(device, index, source):
    return f"onoise.m.{PREFIX[device]}{index}.msky130_fd_pr__{device}.{source}"


NOISE_SOURCES = {"sth": "id", "sfl": "1overf"}


def noise_columns(grid):
    """(device, index, quantity) of every noise vector, in the order the deck writes them."""
    return [(device, index, quantity)
            for index in range(len(grid.lengths)) for device in DEVICES for quantity in NOISE_SOURCES]


def deck(corner, grid=Grid(), kit=KIT):
    if corner not in CORNERS:
        raise SweepError(f"unknown corner '{corner}'; the corners are {', '.join(CORNERS)}")
    indices = range(len(grid.lengths))
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.from_string(TEMPLATE.read_text())
    return template.render(
        kit=kit, corner=corner, library=tech.kit_file(kit, LIBRARY),
        lengths=grid.lengths, width=WIDTH, fingers=FINGERS,
        area=WIDTH * STRIP, perimeter=2 * (WIDTH + STRIP), switch_length=SWITCH_LENGTH, level=grid.level,
        switch_step=SWITCH_STEP,
        switch_saves=[switch_vector(device, state, name) for device in DEVICES for state in SWITCHES
                      for name in SWITCH_POINT],
        saves=[vector(device, index, name) for index in indices for device in DEVICES for name in OPERATING_POINT],
        temperatures=grid.temperatures[corner], vsb=grid.vsb, vgs=grid.vgs, vds=grid.vds,
        noise=grid.noise, noise_frequencies=grid.noise_frequencies, exponent_bias=grid.exponent_bias,
        noise_vds=grid.noise_vds, noise_vsb=grid.noise_vsb,
        noise_vectors=[noise_vector(device, index, NOISE_SOURCES[quantity])
                       for device, index, quantity in noise_columns(grid)],
        done_marker=DONE)


def spinit(kit=KIT):
    return tech.kit_file(kit, SPINIT).read_text() + "set num_threads=1\n"


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

LOG_FAULT = re.compile(r"error|warning|abort|fatal|singular|too small|not found|cannot|can't|failed", re.I)


def check_log(path):
    text = path.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULT.search(line)]
    if faults:
        raise SweepError(f"ngspice reported in {path}: " + " | ".join(faults[:5]))
    if DONE not in text:
        raise SweepError(f"ngspice stopped before the end of the deck, see {path}")


def plots(path):
    """[{vector name: values}] of every plot in a raw file, names without i()/v() around @ vectors."""
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path.name} in {path.parent}")
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise SweepError(f"{path} can't be read: {error}") from error
    found = []
    for plot in raw.plots:
        vectors = {}
        for name in plot.get_trace_names():
            key = re.sub(r"^[iv]\((@.*)\)$", r"\1", name)
            vectors[key] = np.asarray(plot.get_trace(name).get_wave(), dtype=float)
        found.append(vectors)
    return found


def take(vectors, name, count, path):
    if name not in vectors:
        raise SweepError(f"{path.name} lacks the vector {name}")
    values = vectors[name]
    if values.shape != (count,):
        raise SweepError(f"{path.name}: {name} holds {values.size} points where {count} were swept")
    return values


def single_plot(path):
    found = plots(path)
    if len(found) != 1:
        raise SweepError(f"{path.name} holds {len(found)} plots where one dc sweep was run")
    return found[0]


def dc_arrays(path, grid):
    """{(device, index, name): (VGS, VDS) array} of one dc sweep."""
    vectors = single_plot(path)
    count = grid.vgs.count * grid.vds.count
    gate = take(vectors, "v(gn)", count, path).reshape(grid.vds.count, grid.vgs.count)
    drain = take(vectors, "v(dn)", count, path).reshape(grid.vds.count, grid.vgs.count)
    if not (np.allclose(gate, grid.vgs.values()[None, :], atol=1e-6)
            and np.allclose(drain, grid.vds.values()[:, None], atol=1e-6)):
        raise SweepError(f"{path.name}: the swept voltages are not the grid's")
    arrays = {}
    for index in range(len(grid.lengths)):
        for device in DEVICES:
            for name in OPERATING_POINT:
                values = take(vectors, vector(device, index, name), count, path)
                arrays[device, index, name] = values.reshape(grid.vds.count, grid.vgs.count).T
    return arrays


def switch_arrays(path, grid):
    """{(device, state, name): level array} of one switch sweep."""
    vectors = single_plot(path)
    level = take(vectors, "v(lev)", grid.level.count, path)
    if not np.allclose(level, grid.level.values(), atol=1e-6):
        raise SweepError(f"{path.name}: the swept levels are not the grid's")
    arrays = {(device, state, name): take(vectors, switch_vector(device, state, name), grid.level.count, path)
              for device in DEVICES for state in SWITCHES for name in SWITCH_POINT}
    for device, source in (("nfet_g5v0d10v5", "i(vstepn)"), ("pfet_g5v0d10v5", "i(vstepp)")):
        arrays[device, "on", "current"] = -take(vectors, source, grid.level.count, path)
    return arrays


def switch_table(folder, corner, grid, kit):
    """On-conductance and drain capacitance per um of both devices as switches, over the signal level."""
    temperatures = grid.temperatures[corner]
    shape = (len(temperatures), grid.level.count)
    table = {"kit": np.array(kit), "corner": np.array(corner), "LEVEL": grid.level.values(),
             "TEMP": np.array(temperatures, dtype=float), "W": np.array(WIDTH), "L": np.array(SWITCH_LENGTH),
             "conventions": np.array(SWITCH_CONVENTIONS.format(strip=STRIP))}
    for device in DEVICES:
        kind = device[0]
        table[f"g_{kind}"] = np.empty(shape)
        for state in SWITCHES:
            table[f"c_{kind}_{state}"] = np.empty(shape)
    for t in range(len(temperatures)):
        arrays = switch_arrays(folder / f"switch_{t}.raw", grid)
        for device in DEVICES:
            kind = device[0]
            table[f"g_{kind}"][t] = arrays[device, "on", "current"] / SWITCH_STEP / WIDTH
            for state in SWITCHES:
                cap = arrays[device, state, "cdd"] + arrays[device, state, "cgdo"] + arrays[device, state, "capbd"]
                table[f"c_{kind}_{state}"][t] = cap / WIDTH
    check_table(table, f"{corner} switches", current=False)
    return table


def noise_rows(path, grid, count):
    """(count, vectors) array of the noise points in a wrdata file, checked line by line."""
    if not path.is_file():
        raise SweepError(f"ngspice wrote no {path.name} in {path.parent}")
    header = ["frequency", *(noise_vector(device, index, NOISE_SOURCES[quantity])
                             for device, index, quantity in noise_columns(grid))]
    rows = []
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if number % 2 == 0:
            if words != header:
                raise SweepError(f"{path.name} line {number + 1} is not the expected vector header")
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path.name} line {number + 1} can't be read as numbers") from None
        if len(values) != len(header):
            raise SweepError(f"{path.name} line {number + 1} holds {len(values)} values, not {len(header)}")
        rows.append(values)
    if len(rows) != count or len(lines) != 2 * count:
        raise SweepError(f"{path.name} holds {len(rows)} noise points where {count} were run")
    return np.array(rows)


def noise_arrays(path, grid):
    """{(device, index, quantity): (VGS, VDS, VSB) array} of one temperature's noise points.

    The noise grid's VDS points are interpolated onto the table's, and its VSB = 0 values stand at every VSB.
    """
    shape = (len(grid.noise_vsb), grid.noise_vds.count, grid.vgs.count)
    rows = noise_rows(path, grid, int(np.prod(shape)))
    if not np.allclose(rows[:, 0], grid.noise_frequencies[0]):
        raise SweepError(f"{path.name} holds noise at other frequencies than {grid.noise_frequencies[0]:g} Hz")
    coarse, fine = grid.noise_vds.values(), grid.vds.values()
    found = {}
    for column, key in enumerate(noise_columns(grid)):
        values = rows[:, column + 1].reshape(shape)[0]            # (noise VDS, VGS) at VSB = 0
        spread = np.array([np.interp(fine, coarse, values[:, gate]) for gate in range(grid.vgs.count)])
        found[key] = np.repeat(spread[:, :, None], len(grid.vsb), axis=2)
    return found


def flicker_exponents(path, grid):
    """{(device, index): EF} from the flicker noise of one bias point at two frequencies."""
    rows = noise_rows(path, grid, 2)
    low, high = grid.noise_frequencies
    if not np.allclose(rows[:, 0], [low, high]):
        raise SweepError(f"{path.name} does not hold noise at {low:g} and {high:g} Hz")
    exponents = {}
    for column, (device, index, quantity) in enumerate(noise_columns(grid)):
        if quantity == "sfl":
            first, second = rows[:, column + 1]
            if not (first > 0 and second > 0):
                raise SweepError(f"{path.name}: no flicker noise of {device} {index} to take the exponent from")
            exponents[device, index] = math.log(first / second) / math.log(high / low)
    return exponents


def quantities(op):
    """Table quantities of one device from its ngspice operating-point vectors."""
    return {
        "id":    op["id"],
        "gm":    op["gm"],
        "gds":   op["gds"],
        "gmb":   op["gmbs"],
        "vth":   op["vth"],
        "vdsat": op["vdsat"],
        "cgg":   op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"],
        "cgs":   op["cgso"] - op["cgs"],
        "cgd":   op["cgdo"] - op["cgd"],
        "cgb":   op["cgbo"] - op["cgb"],
        "cdd":   op["cdd"] + op["cgdo"] + op["capbd"],
        "css":   op["css"] + op["cgso"] + op["capbs"],
        "cds":   op["cds"],
    }


def collect(folder, corner, grid, kit):
    """{device: table} of one corner from the raw files in its run folder."""
    temperatures = grid.temperatures[corner]
    shape = (len(temperatures), len(grid.lengths), grid.vgs.count, grid.vds.count, len(grid.vsb))
    tables = {}
    for device in DEVICES:
        tables[device] = {
            "kit": np.array(kit), "corner": np.array(corner), "device": np.array(device),
            "L": np.array(grid.lengths, dtype=float), "VGS": grid.vgs.values(), "VDS": grid.vds.values(),
            "VSB": np.array(grid.vsb, dtype=float), "TEMP": np.array(temperatures, dtype=float),
            "W": np.array(WIDTH * FINGERS), "NF": np.array(FINGERS), "conventions": np.array(CONVENTIONS),
            **{name: np.empty(shape) for name in QUANTITIES}}
        if grid.noise:
            tables[device].update(FNOISE=np.array(grid.noise_frequencies[0]),
                                  EF=np.empty((len(temperatures), len(grid.lengths))),
                                  **{name: np.empty(shape) for name in NOISE})

    for t in range(len(temperatures)):
        for b in range(len(grid.vsb)):
            arrays = dc_arrays(folder / f"dc_{t}_{b}.raw", grid)
            for device in DEVICES:
                for index in range(len(grid.lengths)):
                    op = {name: arrays[device, index, name] for name in OPERATING_POINT}
                    for name, values in quantities(op).items():
                        scale = 1.0 if name in VOLTAGES else WIDTH * FINGERS
                        tables[device][name][t, index, :, :, b] = values / scale
        if grid.noise:
            arrays = noise_arrays(folder / f"noise_{t}.txt", grid)
            for (device, index, name), values in arrays.items():
                tables[device][name][t, index] = values / (WIDTH * FINGERS)
            for (device, index), exponent in flicker_exponents(folder / f"flicker_{t}.txt", grid).items():
                tables[device]["EF"][t, index] = exponent

    for device, table in tables.items():
        check_table(table, f"{corner} {device}")
    tables["switch"] = switch_table(folder, corner, grid, kit)
    return tables


def check_table(table, label, current=True):
    for name, values in table.items():
        if values.dtype.kind == "f" and not np.all(np.isfinite(values)):
            count = int(np.sum(~np.isfinite(values)))
            raise SweepError(f"{label}: {name} holds {count} points that are not finite")
    if current and not np.all(table["id"][:, :, -1, -1, 0] > 0):
        raise SweepError(f"{label}: the drain current at full VGS and VDS is not positive")
    if not current and not np.all(table["g_n"] + table["g_p"] > 0):
        raise SweepError(f"{label}: a transmission gate does not conduct at every level")


def negative_noise(table):
    """Where the table's thermal noise is negative, as text, or None."""
    if "sth" not in table:
        return None
    negative = table["sth"] < 0
    if not negative.any():
        return None
    _, lengths, gates, drains, _ = np.nonzero(negative)
    span = lambda axis, index, unit: f"{axis[index].min():g} to {axis[index].max():g} {unit}"
    return (f"thermal noise is negative at {negative.sum()} of {negative.size} points "
            f"(L {span(table['L'], lengths, 'um')}, VGS {span(table['VGS'], gates, 'V')}, "
            f"VDS {span(table['VDS'], drains, 'V')}), stored as simulated")


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def table_name(corner, device):
    """device is one of DEVICES, or "switch" for the transmission-gate table."""
    return f"{corner}_{device}.npz"


def mat_name(corner, device, temperature):
    label = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    return f"{corner}_{device}_{label}C.mat"


def write_npz(path, table):
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as file:
        np.savez(file, **table)
    os.replace(partial, path)


def write_mat(path, table, t):
    """The starter kit's layout: one struct, arrays (L, VGS, VDS, VSB) for the sweep width."""
    width = float(table["W"])
    device = str(table["device"])
    struct = {
        "INFO":   MAT_INFO.format(kit=table["kit"], device=device, corner=table["corner"],
                                  temperature=float(table["TEMP"][t]), width=width, fingers=int(table["NF"])),
        "CORNER": str(table["corner"]),
        "TEMP":   float(table["TEMP"][t]) + 273.15,
        "NFING":  float(table["NF"]),
        "W":      width,
        "L":      table["L"],
        "VGS":    table["VGS"],
        "VDS":    table["VDS"],
        "VSB":    table["VSB"],
    }
    for name, field_name in (("id", "ID"), ("gm", "GM"), ("gds", "GDS"), ("gmb", "GMB"), ("cgg", "CGG"),
                             ("cgs", "CGS"), ("cgd", "CGD"), ("cgb", "CGB"), ("cdd", "CDD"), ("css", "CSS")):
        struct[field_name] = table[name][t] * width
    struct["VT"] = table["vth"][t]
    struct["VDSAT"] = table["vdsat"][t]
    if "sth" in table:
        if float(table["FNOISE"]) != 1.0:
            raise SweepError("the starter kit's SFL is the flicker noise at 1 Hz")
        struct["STH"] = table["sth"][t] * width
        struct["SFL"] = table["sfl"][t] * width
        struct["EF"] = table["EF"][t]
    partial = path.with_name(path.name + ".partial")
    scipy.io.savemat(partial, {STRUCT[device]: struct}, oned_as="column", format="5")
    os.replace(partial, path)


def remove_outputs(out, corner, grid):
    names = [table_name(corner, device) for device in (*DEVICES, "switch")]
    names += [mat_name(corner, device, temperature)
              for device in DEVICES for temperature in grid.temperatures[corner]]
    for name in names:
        for path in (out / name, out / (name + ".partial")):
            path.unlink(missing_ok=True)


# ---------------------------------------------------------------------------
# Corner run
# ---------------------------------------------------------------------------

@dataclass
class Summary:
    corner:  str
    seconds: float
    points:  int
    noise:   int
    notes:   list


def run_corner(corner, out, grid=Grid(), kit=KIT):
    """Sweep both devices at one corner in its own ngspice process and write its tables."""
    start = time.monotonic()
    out = Path(out)
    remove_outputs(out, corner, grid)
    folder = out / "run" / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spinit(kit))
    (folder / "sweep.sp").write_text(deck(corner, grid, kit))

    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(log)

    tables = collect(folder, corner, grid, kit)
    try:
        for device, table in tables.items():
            write_npz(out / table_name(corner, device), table)
            if device == "switch":
                continue
            for t, temperature in enumerate(table["TEMP"]):
                write_mat(out / mat_name(corner, device, temperature), table, t)
    except Exception:
        remove_outputs(out, corner, grid)
        raise
    for leftover in (*folder.glob("*.raw"), *folder.glob("noise_*.txt"), *folder.glob("flicker_*.txt")):
        leftover.unlink()

    devices = {device: tables[device] for device in DEVICES}
    notes = [f"{device}: {note}" for device, table in devices.items() if (note := negative_noise(table))]

    points = sum(table["id"].size for table in devices.values())
    noise = sum(table["sth"].size for table in devices.values() if "sth" in table)
    return Summary(corner, time.monotonic() - start, points, noise, notes)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.gmid.sweep",
                                     description="Build the gm/ID tables of both thick-oxide devices.")
    parser.add_argument("--out", type=Path, default=Path("build/gmid"), help="table folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--no-noise", dest="noise", action="store_false",
                        help="leave out the noise densities, which take most of the run time")
    args = parser.parse_args(argv)

    try:
        tech.kit_file(args.kit, LIBRARY)
    except tech.KitError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)

    failed = []
    workers = min(len(args.corners), os.cpu_count() or 1)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        grid = Grid(noise=args.noise)
        jobs = {pool.submit(run_corner, corner, args.out, grid, args.kit): corner for corner in args.corners}
        for job in as_completed(jobs):
            corner = jobs[job]
            try:
                summary = job.result()
            except Exception as error:
                failed.append(corner)
                print(f"{corner:<3} FAILED  {error}", file=sys.stderr, flush=True)
                continue
            print(f"{corner:<3} {summary.seconds:6.1f} s  {summary.points:>9} points  "
                  f"{summary.noise:>9} noise points", flush=True)
            for note in summary.notes:
                print(f"{corner:<3} note    {note}", flush=True)

    if failed:
        print(f"gmid: no tables for {', '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
