# ---------------------------------------------------------------------------
# noise.py  Noise bench command with its static case
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from anistage.measure import waveform
from anistage.measure.waveform import MeasureError
from anistage.schematic import benches

PASS, FAIL, ERROR = 0, 1, 2

FIGURE    = "input_uvrms"
STATIC_AGREEMENT_PCT = benches.STATIC_AGREEMENT
GROUPS    = tuple(benches.DEVICE_NETS)
SIDES     = "pn"
SWITCHES  = ("plate", "top")            # the deck's density_plate and density_top, V^2/Hz
RUNS      = 8                           # static runs, each its own seed and folder
PERIODS   = 25                          # held values that each run reads after its warm-up
# The held voltage's spectrum at tt weighted by the sinc² of a held step keeps 83 % of the hold-phase power at
# 2 ns and 91 % at 1 ns, 1.9 and 1.0 % of the input-referred figure, and a period costs twice the processor
# time at 1 ns, so the sources step every 2 ns.
STEP      = 2e-9                        # s, of every random source of the static case
READ_AT   = 40e-9                       # s into the next stage's hold, where its output is read
NEXT_GAIN = 2.0                         # the next stage's gain from the voltage it holds to its output
GAIN      = benches.STAGE_GAIN * NEXT_GAIN   # from the input of this stage to the next stage's output
RELTOL    = benches.RELTOL
DECK      = "noise.spice"
WAVEFORM  = "held.txt"
VALUE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# lines of an ngspice log that make its results worthless
FAULT     = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|undefined parameter|"
                       r"no such vector|is not available|unable to open|too (few|many) parameters|is not a valid|"
                       r"unknown (subckt|model|parameter)", re.I)


@dataclasses.dataclass(frozen=True)
class Setting:
    folder: Path
    netlist: Path
    header: Path
    corner: str
    seed: str
    static: str | None      # the bench's static parameter, where sign-off sets it

    @property
    def runs_static(self):
        return self.corner == "tt" and not self.seed and (self.static is None or float(self.static) != 0)


def setting(environment=None):
    environment = os.environ if environment is None else environment
    missing = [f"SIGNOFF_{name}" for name in ("DIR", "NETLIST", "HEADER", "CORNER")
               if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: sign-off runs this command")
    static = environment.get("SIGNOFF_STATIC")
    if static is not None:
        try:
            float(static)
        except ValueError:
            raise MeasureError(f"SIGNOFF_STATIC is not a number: {static!r}") from None
    return Setting(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_NETLIST"]),
                   Path(environment["SIGNOFF_HEADER"]), environment["SIGNOFF_CORNER"],
                   environment.get("SIGNOFF_SEED", ""), static)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bench_lines(path):
    """The bench deck's own lines: its title, subcircuit definitions and .end left out, since the cells come from
    sign-off's netlist."""
    path = Path(path)
    text = waveform.read_text(path, "bench deck")
    kept, depth = [], 0
    for line in text.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            if depth == 0:
                raise MeasureError(f"{path}: .ends without .subckt")
            depth -= 1
        elif depth == 0 and word != ".end":
            kept.append(line)
    if depth:
        raise MeasureError(f"{path}: a .subckt has no .ends")
    control = [index for index, line in enumerate(kept) if line.strip().lower() in (".control", ".endc")]
    if len(control) != 2 or kept[control[0]].strip().lower() != ".control":
        raise MeasureError(f"{path}: not one .control block")
    return kept


def compose(lines, setting, parameters=(), control=None, header=None):
    """A deck of the bench's lines on sign-off's header (or another) and cells, with parameters set after the
    bench's own, and its .control block replaced where control is given."""
    if control is not None:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
        lines = lines[:start] + [".control", *control, ".endc"] + lines[end + 1:]
    given = [f".param {name}={value}" for name, value in parameters]
    header = Path(header or setting.header)
    return "\n".join([f"* noise bench at {setting.corner}", f'.include "{header.resolve()}"',
                      f'.include "{setting.netlist.resolve()}"', *lines, *given, ".end", ""])


def seeded(header, seed):
    """The header's text with its random seed replaced. ngspice takes the first .option seed of a deck and
    ignores any later one, and neither set rndseed nor setseed moves the random sources once they are parsed."""
    found, count = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", lambda match: f"{match[1]}{seed}", header)
    if count > 1:
        raise MeasureError("the header sets the seed more than once")
    return found if count else f".option seed={seed}\n{header}"


def simulate(text, folder):
    """Run a deck in batch in its own folder on one thread, and give its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(folder.resolve())
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice stopped with status {result.returncode} (see {folder / 'ngspice.log'})")
    for line in log.splitlines():
        if FAULT.search(line):
            raise MeasureError(f"ngspice: {line.strip()} (see {folder / 'ngspice.log'})")
    return log


def read_values(log):
    """{name: value} of the lines 'name = number' that print writes. A name printed twice with two values, or a
    value that is not a finite number, is an error."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {word} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found


# ---------------------------------------------------------------------------
# Static case
# ---------------------------------------------------------------------------

def levels(values, step=STEP):
    """(parameter, sigma) of every random source: a level held for one step has a one-sided density of
    2 sigma^2 step at low frequency, so sigma is sqrt(density/(2 step))."""
    names = [f"density_{group}_{side}" for group in GROUPS for side in SIDES]
    names += [f"density_{switch}" for switch in SWITCHES]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    negative = [name for name in names if values[name] <= 0]
    if negative:
        raise MeasureError(f"{', '.join(negative)} is not positive")
    found = [(f"sigma_{group}_{side}", math.sqrt(values[f"density_{group}_{side}"] / (2 * step)))
             for group in GROUPS for side in SIDES]
    found += [(f"{switch}_sigma", math.sqrt(values[f"density_{switch}"] / (2 * step))) for switch in SWITCHES]
    return found


def read_times(periods=PERIODS):
    """Where each run reads the next stage's output: in its hold after each period of this stage's hold that
    follows the warm-up."""
    return [(benches.WARM_UP + 1 + index) * benches.PERIOD + READ_AT for index in range(periods)]


def static_control(step=STEP, periods=PERIODS):
    stop = read_times(periods)[-1] + 10e-9
    return ["set num_threads=1", f"option reltol={RELTOL:g}",
            f"tran {step:g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {WAVEFORM} v(nextp) v(nextn)"]


def held_values(path, periods=PERIODS):
    """The next stage's differential output at each read time of one run."""
    wave = waveform.read_waveform(path)
    return [wave.point(time).differential for time in read_times(periods)]


def pooled_spread(runs):
    """The standard deviation of the values of several runs about each run's own mean."""
    if not runs:
        raise MeasureError("no static run")
    squares, freedom = 0.0, 0
    for values in runs:
        if len(values) < 2:
            raise MeasureError("a static run holds fewer than 2 values")
        mean = sum(values) / len(values)
        squares += sum((value - mean) ** 2 for value in values)
        freedom += len(values) - 1
    return math.sqrt(squares / freedom)


def agreement(static_uvrms, figure_uvrms, limit_pct=STATIC_AGREEMENT_PCT):
    """(error in %, whether it is inside the limit) of the static case against the .noise figure."""
    if figure_uvrms <= 0:
        raise MeasureError(f"{FIGURE} = {figure_uvrms:g} is not positive")
    error = 100 * abs(static_uvrms / figure_uvrms - 1)
    return error, error <= limit_pct


def static_case(lines, setting, values, runs=RUNS, step=STEP, periods=PERIODS, workers=None):
    """The input-referred spread of the charge that the next stage holds, in uVrms, from transients of both
    stages in antiphase from a DC input, with a random source at each device group and switch that carries the
    noise. The runs go side by side on the machine's cores, each on one thread with its own seed and folder."""
    parameters = [("bench", 0), ("noise_step", f"{step:g}"), *((name, f"{sigma:.6g}") for name, sigma in levels(values, step))]
    workers = workers or min(runs, len(os.sched_getaffinity(0)))
    header = waveform.read_text(setting.header, "header")

    def run(seed):
        folder = setting.folder / f"static{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(seeded(header, seed))
        simulate(compose(lines, setting, parameters, static_control(step, periods), folder / "header.spice"),
                 folder)
        return held_values(folder / WAVEFORM, periods)

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(run, range(1, runs + 1)))
    return 1e6 * pooled_spread(found) / GAIN


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def figures(values, static_uvrms=None):
    """Lines of the figures: every value the deck printed, the static case's where it ran, and input_uvrms
    last, or its failure where the static case disagrees."""
    if FIGURE not in values:
        raise MeasureError(f"the deck printed no {FIGURE}")
    lines = [f"{name} = {value:.6g}" for name, value in values.items() if name != FIGURE]
    figure = values[FIGURE]
    if static_uvrms is None:
        return lines + [f"{FIGURE} = {figure:.6g}"], True
    error, agrees = agreement(static_uvrms, figure)
    lines += [f"tran_uvrms = {static_uvrms:.6g}", f"tran_error_pct = {error:.4g}"]
    if agrees:
        return lines + [f"{FIGURE} = {figure:.6g}"], True
    return lines + [f"{FIGURE} = failed, the static case differs by {error:.3g} %, more than "
                    f"{STATIC_AGREEMENT_PCT:g} %"], False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.measure.noise",
                                     description="The noise bench's figures at one corner, and at tt its static case.")
    parser.add_argument("bench", type=Path, help="the noise bench deck")
    args = parser.parse_args(argv)
    try:
        found = setting()
        lines = bench_lines(args.bench)
        given = [] if found.static is None else [("static", found.static)]
        values = read_values(simulate(compose(lines, found, given), found.folder / "noise"))
        static = static_case(lines, found, values) if found.runs_static else None
        printed, _ = figures(values, static)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return ERROR
    # A static case that disagrees fails the figure, not the run: sign-off takes a non-zero exit for a run that
    # could not be made.
    print("\n".join(printed))
    return PASS


if __name__ == "__main__":
    sys.exit(main())
