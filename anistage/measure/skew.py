# ---------------------------------------------------------------------------
# skew.py  Delay spread of the extracted plate enables from phi2
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from anistage.measure import waveform
from anistage.measure.waveform import MeasureError
from anistage.schematic import benches

PASS, FAIL, ERROR = 0, 1, 2

LIMIT_PCT = 10.0
PLATES    = ("s_out", "f_out", "s_up", "s_dn", "s_zero", "f_up", "f_dn", "f_zero")
LOADS     = {**{name: 2 for name in PLATES}, "short": 1}    # tgplate en pins on each output in the stage
DIGITS    = {"up": (1, 0), "dn": (0, 1), "zero": (0, 0)}    # (dp, dm)
STATES    = tuple((swap, digit) for swap in (0, 1) for digit in DIGITS)
RISE, FALL = (time * 1e-9 for time in benches.CLOCKS["phi2"])
AFTER     = 25e-9       # s, run past the fall of phi2
STOP      = FALL + AFTER
# The largest time step. At 50 ps the spreads of one state at tt moved by 0.12 percentage points from those at
# 100 ps, on twice the time points.
STEP      = 100e-12
WORKERS   = 2           # corners run at once
LIBRARY   = "libs.tech/combined/sky130.lib.spice"
WAVEFORM  = "skew.txt"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def state_name(swap, digit):
    return f"swap{swap}_{digit}"


def expected(swap, digit):
    """The plate enables that phi2 raises in a state: Cs is the DAC capacitor with swap low, Cf with swap high."""
    dac, feedback = ("s", "f") if not swap else ("f", "s")
    return {f"{feedback}_out", f"{dac}_{digit}"}


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def read_corners(path):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such limits file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: unreadable limits ({error})") from None
    corners = {}
    for index, entry in enumerate(limits.get("corner", [])):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]))
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}: corner {index} lacks a name, process, temp or vdd ({error})") from None
        corners[corner.name] = corner
    if not corners:
        raise MeasureError(f"{path}: no corner")
    return corners


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def ports(path, name):
    """The ports of a subcircuit in a netlist, in order."""
    path = Path(path)
    lines = waveform.read_text(path, "netlist").replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise MeasureError(f"{path}: no subcircuit {name}")


def instance(name, cell, order, nets):
    missing = [port for port in order if port not in nets]
    if missing or set(nets) - set(order):
        raise MeasureError(f"the ports of {cell} ({' '.join(order)}) are not those the deck drives")
    return f"{name} {' '.join(nets[port] for port in order)} {cell}"


def deck(corner, netlist, load, kit_root, vcm=benches.STAGE.vcm, states=STATES):
    """Every state side by side, each a copy of ctrl with its own loads, on one phi2."""
    ctrl_ports, load_ports = ports(netlist, "ctrl"), ports(load, "tgplate")
    lines = [f"* ctrl plate enable skew at {corner.name}",
             f".lib {Path(kit_root, LIBRARY)} {corner.process}",
             f".include {Path(netlist).resolve()}",
             f".include {Path(load).resolve()}",
             ".option klu",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             "",
             "* supplies and phi2",
             "Vvddd vddd 0 dc {vdd}",
             f"Vvcm vcm 0 dc {vcm:g}",
             f"Vphi2 phi2 0 {benches.clock(*benches.CLOCKS['phi2'])}"]
    saved = ["v(phi2)"]
    for swap, digit in states:
        state = state_name(swap, digit)
        levels = dict(zip(("swap", "dp", "dm"), (swap, *DIGITS[digit])))
        lines += ["", f"* {state}"]
        lines += [f"V{state}_{pin} {state}_{pin} 0 dc {'{vdd}' if level else 0}" for pin, level in levels.items()]
        nets = {"phi2": "phi2", **{pin: f"{state}_{pin}" for pin in levels},
                **{name: f"{state}_{name}" for name in LOADS}, "vddd": "vddd", "vss": "0"}
        lines.append(instance(f"X{state}", "ctrl", ctrl_ports, nets))
        for name, count in LOADS.items():
            nets = {"a": "vcm", "b": "vcm", "en": f"{state}_{name}", "vddd": "vddd", "vss": "0"}
            lines += [instance(f"X{state}_{name}_load{index}", "tgplate", load_ports, nets) for index in range(count)]
        saved += [f"v({state}_{name})" for name in PLATES]
    lines += ["", ".control", "set num_threads=1", f"save {' '.join(saved)}",
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVEFORM} {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder):
    """Run a deck in batch in folder, and give the path of its waveform."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "skew.spice").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / WAVEFORM).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "skew.spice"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with status {result.returncode} (see {folder / 'ngspice.log'})")
    for line in output.splitlines():
        if line.lower().startswith("error") or "fatal" in line.lower():
            raise MeasureError(f"ngspice: {line.strip()} (see {folder / 'ngspice.log'})")
    return folder / WAVEFORM


# ---------------------------------------------------------------------------
# Waveform
# ---------------------------------------------------------------------------

def read_waveform(path):
    """{vector: [values]} and the times of wrdata output with one time column and named vectors."""
    header, columns = waveform.read_table(path)
    return columns[0], dict(zip(header[1:], columns[1:]))


def crossing(times, values, level, rising, start, stop):
    """The first time in [start, stop) at which values cross level in the given direction, linear between rows,
    or None."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= time < stop:
                return time
    return None


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Edge:
    state: str
    edge: str               # "rise" or "fall" of phi2
    delays: dict            # enable: s from phi2 at 50 % to the enable at 50 %
    missing: tuple          # expected enables that did not switch
    extra: tuple            # enables that switched and were not expected
    high: tuple = ()        # enables that should stay low, above vdd/2 without switching

    @property
    def spread(self):
        """(slowest − fastest)/fastest, as a fraction."""
        if not self.delays:
            return math.inf
        fastest, slowest = min(self.delays.values()), max(self.delays.values())
        if fastest <= 0:
            return math.inf
        return (slowest - fastest) / fastest

    def passed(self, limit_pct=LIMIT_PCT):
        # rounded to 1e-6 points, so that delays exactly limit_pct apart pass whatever their float rounding
        return not self.missing and not self.extra and not self.high and round(100 * self.spread, 6) <= limit_pct


def vector(vectors, name):
    key = f"v({name})"
    if key not in vectors:
        raise MeasureError(f"the waveform has no {key}")
    return vectors[key]


def measure(times, vectors, vdd, states=STATES):
    """An Edge for each state and each edge of phi2."""
    level = vdd / 2
    phi2 = vector(vectors, "phi2")
    if times[0] > RISE or times[-1] < STOP * 0.999:
        raise MeasureError(f"the run spans {1e9 * times[0]:.4g} to {1e9 * times[-1]:.4g} ns, "
                           f"not the whole of phi2 and what follows it")
    windows = {"rise": (crossing(times, phi2, level, True, 0.0, FALL), True),
               "fall": (crossing(times, phi2, level, False, RISE, times[-1] + 1), False)}
    for edge, (start, _) in windows.items():
        if start is None:
            raise MeasureError(f"phi2 does not {edge} through {level:g} V")
    ends = {"rise": windows["fall"][0], "fall": times[-1] + 1}
    # the level of the enables that should stay low is checked from the start of the run, and not only after
    # the rise of phi2, as an enable that is high from the start never crosses
    spans = {"rise": (times[0], ends["rise"]), "fall": (windows["fall"][0], ends["fall"])}

    found = []
    for swap, digit in states:
        state = state_name(swap, digit)
        wanted = expected(swap, digit)
        for edge, (start, rising) in windows.items():
            delays = {}
            for name in PLATES:
                time = crossing(times, vector(vectors, f"{state}_{name}"), level, rising, start, ends[edge])
                if time is not None:
                    delays[name] = time - start
            missing = tuple(name for name in PLATES if name in wanted and name not in delays)
            extra = tuple(name for name in PLATES if name in delays and name not in wanted)
            first, last = spans[edge]
            high = tuple(name for name in PLATES if name not in wanted and name not in delays
                         and any(value > level for time, value in zip(times, vector(vectors, f"{state}_{name}"))
                                 if first <= time < last))
            found.append(Edge(state, edge, delays, missing, extra, high))
    return found


def figures(corner, edges, limit_pct=LIMIT_PCT):
    """Lines of "name = value" for a corner, and whether every edge passed."""
    lines, passed = [], True
    for edge in edges:
        prefix = f"{corner}.{edge.state}.{edge.edge}"
        for name, delay in edge.delays.items():
            lines.append(f"{prefix}.{name}_ns = {1e9 * delay:.4f}")
        if edge.missing:
            lines.append(f"{prefix}.spread_pct = failed, {', '.join(edge.missing)} did not switch")
        elif edge.extra:
            lines.append(f"{prefix}.spread_pct = failed, {', '.join(edge.extra)} switched and should not have")
        elif edge.high:
            lines.append(f"{prefix}.spread_pct = failed, {', '.join(edge.high)} should stay low and is high")
        else:
            lines.append(f"{prefix}.spread_pct = {100 * edge.spread:.3f}")
        passed = passed and edge.passed(limit_pct)
    worst = max(edges, key=lambda edge: edge.spread)
    lines.append(f"{corner}.spread_pct = {100 * worst.spread:.3f}  ({worst.state}, phi2 {worst.edge})")
    return lines, passed


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.measure.skew",
                                     description="Delays of ctrl's extracted plate enables from phi2 and their spread.")
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/ctrl.spice"))
    parser.add_argument("--load", type=Path, default=Path("build/netlist/tgplate.spice"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/mdac15.limits.toml"))
    parser.add_argument("--corner", action="append", help="corner to run (default: tt and ss_cold)")
    parser.add_argument("--out", type=Path, default=Path("build/skew"))
    args = parser.parse_args(argv)

    try:
        for path in (args.netlist, args.load):
            if not path.is_file():
                raise MeasureError(f"{path}: no such netlist")
        root = os.environ.get("PDK_ROOT")
        if not root or not Path(root, "sky130A", LIBRARY).is_file():
            raise MeasureError("the kit's models are not under $PDK_ROOT/sky130A")
        known = read_corners(args.limits)
        names = args.corner or ["tt", "ss_cold"]
        unknown = [name for name in names if name not in known]
        if unknown:
            raise MeasureError(f"{args.limits}: no corner {', '.join(unknown)}")

        def run(name):
            corner = known[name]
            text = deck(corner, args.netlist, args.load, Path(root, "sky130A"))
            times, vectors = read_waveform(simulate(text, args.out / name))
            return figures(name, measure(times, vectors, corner.vdd))

        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(run, names))
    except MeasureError as error:
        print(f"skew: {error}", file=sys.stderr)
        return ERROR

    for lines, _ in results:
        print("\n".join(lines))
    passed = all(passed for _, passed in results)
    print(f"skew: {'pass' if passed else 'fail'}, limit {LIMIT_PCT:g} %")
    return PASS if passed else FAIL


if __name__ == "__main__":
    sys.exit(main())
