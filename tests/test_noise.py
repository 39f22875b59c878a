# ---------------------------------------------------------------------------
# test_noise.py  The noise bench's command: decks, figures and the static case's arithmetic
# ---------------------------------------------------------------------------

import math
import shutil

import pytest

from anistage.measure import noise, waveform
from anistage.measure.waveform import MeasureError
from anistage.schematic import benches

BOLTZMANN = 1.380649e-23


def densities(value=4e-24):
    found = {f"density_{group}_{side}": value for group in noise.GROUPS for side in noise.SIDES}
    return found | {"density_plate": 1e-18, "density_top": 2e-17}


# ---------------------------------------------------------------------------
# Levels of the random sources
# ---------------------------------------------------------------------------

def test_level_of_a_held_step_by_hand():
    # 4e-24 A²/Hz held in steps of 2 ns: sigma² = 4e-24/(2·2e-9) = 1e-15 A², sigma = 31.6 nA
    found = dict(noise.levels(densities(), step=2e-9))
    assert found["sigma_in_p"] == pytest.approx(3.162e-8, rel=1e-3)
    assert found["plate_sigma"] == pytest.approx(math.sqrt(1e-18 / 4e-9), rel=1e-9)
    assert found["top_sigma"] == pytest.approx(math.sqrt(2e-17 / 4e-9), rel=1e-9)
    assert len(found) == 2 * len(noise.GROUPS) + 2


@pytest.mark.parametrize("change", [{"density_ncas_n": None}, {"density_top": None}, {"density_in_p": 0.0},
                                    {"density_psrc_p": -1e-24}])
def test_missing_or_non_positive_density_fails(change):
    values = densities()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(MeasureError):
        noise.levels(values)


@pytest.mark.parametrize("form", ["voltage", "current"])
def test_held_step_carries_kt_over_c_through_an_rc_in_a_second_simulation(tmp_path, form):
    # 1 kOhm of 4kTR (or of 4kT/R as a current across it, 1 A/V of a random voltage as the bench drives its
    # device groups) held in steps of 50 ps into 1 pF: the capacitor's spread is sqrt(kT/C) = 64.4 uV at 300.15 K
    # within the spread of 1800 reads 5 ns apart (1.7 %); a sigma without the factor 2 of a held step reads
    # 41 % high. The step is short against RC = 1 ns, where the held step's loss, tanh(step/2RC), is 0.02 %.
    step, kelvin, resistance, capacitance = 50e-12, 300.15, 1e3, 1e-12
    density = 4 * BOLTZMANN * kelvin * (resistance if form == "voltage" else 1 / resistance)
    sigma = dict(noise.levels(densities() | {"density_in_p": density}, step))["sigma_in_p"]
    random = f"trrandom(2 {step:g} 0 {sigma:.6g} 0)"
    if form == "voltage":
        circuit = [f"V1 a 0 dc 0 {random}", f"R1 a b {resistance:g}"]
    else:
        circuit = [f"V1 a 0 dc 0 {random}", f"G1 0 b a 0 1", f"R1 b 0 {resistance:g}"]
    deck = ["* held step into an RC", ".option seed=1", *circuit, f"C1 b 0 {capacitance:g}", ".control",
            "set num_threads=1", f"tran {step:g} 10u 0 {step:g}", "set wr_singlescale", "set wr_vecnames",
            "wrdata rc.txt v(b) v(a)", ".endc", ".end", ""]
    noise.simulate("\n".join(deck), tmp_path)
    wave = waveform.read_waveform(tmp_path / "rc.txt")
    reads = [wave.at(1e-6 + 5e-9 * index)[0] for index in range(1800)]
    spread = noise.pooled_spread([reads])
    assert spread == pytest.approx(math.sqrt(BOLTZMANN * kelvin / capacitance), rel=0.06)


def test_seeded_header_replaces_the_seed_or_adds_one():
    header = "* header\n.lib models tt\n.option seed=1 reltol=1e-4\n.temp 27\n"
    assert noise.seeded(header, 7) == header.replace("seed=1", "seed=7")
    assert noise.seeded("* header\n.temp 27\n", 3) == ".option seed=3\n* header\n.temp 27\n"
    with pytest.raises(MeasureError):
        noise.seeded(header + ".options seed=2\n", 4)


def test_runs_of_two_seeds_differ_and_of_one_seed_repeat(tmp_path):
    # ngspice keeps the first seed of a deck, so a second .option seed after the header's would change nothing
    deck = ["* seeds", ".include header.spice", ".option seed=9", "V1 a 0 dc 0 trrandom(2 1n 0 1 0)", "R1 a 0 1k",
            ".control", "tran 1n 20n", "let level = v(a)[15]", "print level", ".endc", ".end", ""]
    found = []
    for seed in (1, 2, 1):
        folder = tmp_path / f"run{len(found)}"
        folder.mkdir()
        (folder / "header.spice").write_text(noise.seeded("* header\n.option seed=1 reltol=1e-4\n", seed))
        found.append(noise.read_values(noise.simulate("\n".join(deck), folder))["level"])
    assert found[0] != found[1] and found[0] == found[2]


# ---------------------------------------------------------------------------
# Pooled spread and agreement
# ---------------------------------------------------------------------------

def test_pooled_spread_takes_each_runs_own_mean_by_hand():
    # [1, 2, 3] about 2 gives 2, [10, 14] about 12 gives 8: sqrt(10/(2 + 1)) = 1.826
    first, second = [1.0, 2.0, 3.0], [10.0, 14.0]
    assert noise.pooled_spread([first, second]) == pytest.approx(math.sqrt(10 / 3))
    assert noise.pooled_spread([second, first]) == pytest.approx(math.sqrt(10 / 3))


@pytest.mark.parametrize("runs", [[], [[1.0, 2.0], [3.0]]])
def test_pooled_spread_of_no_run_or_a_short_run_fails(runs):
    with pytest.raises(MeasureError):
        noise.pooled_spread(runs)


@pytest.mark.parametrize("static, stands", [(115.01, False), (114.99, True), (84.99, False), (85.01, True)])
def test_static_case_voids_the_figure_just_past_its_limit(static, stands):
    lines, agrees = noise.figures({"input_uvrms": 100.0, "hold_uvrms": 50.0}, static)
    assert agrees == stands
    if stands:
        assert lines[-1] == "input_uvrms = 100"
    else:
        assert lines[-1].startswith("input_uvrms = failed, the static case differs by")
    assert "hold_uvrms = 50" in lines and f"tran_uvrms = {static:g}" in lines


def test_figure_without_a_static_case_stands_and_one_missing_fails():
    lines, agrees = noise.figures({"input_uvrms": 97.5})
    assert agrees and lines == ["input_uvrms = 97.5"]
    with pytest.raises(MeasureError):
        noise.figures({"hold_uvrms": 50.0}, 100.0)


def test_read_times_follow_the_warm_up_a_period_apart():
    # the first held value is read in the period after the warm-up's first: (10 + 1)·100 ns + 40 ns
    times = noise.read_times(3)
    assert times == pytest.approx([1.14e-6, 1.24e-6, 1.34e-6])
    assert benches.WARM_UP == 10 and benches.PERIOD == 100e-9


# ---------------------------------------------------------------------------
# Decks and logs
# ---------------------------------------------------------------------------

BENCH = """** bench title
xa a b cell
.subckt cell a b
R1 a b 1k
.ends
.param bench=1
.control
op
print v(a)
.endc
.end
"""


def test_bench_lines_leave_out_the_cells_and_compose_sets_parameters_after_the_bench(tmp_path):
    (tmp_path / "bench.spice").write_text(BENCH)
    lines = noise.bench_lines(tmp_path / "bench.spice")
    assert lines == ["xa a b cell", ".param bench=1", ".control", "op", "print v(a)", ".endc"]
    found = noise.setting({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "cells.spice",
                           "SIGNOFF_HEADER": "header.spice", "SIGNOFF_CORNER": "tt"})
    text = noise.compose(lines, found, [("bench", 0)], ["tran 1n 10n"]).splitlines()
    assert text[1].endswith('header.spice"') and text[2].endswith('cells.spice"')
    assert text[3:] == ["xa a b cell", ".param bench=1", ".control", "tran 1n 10n", ".endc", ".param bench=0", ".end"]


@pytest.mark.parametrize("text", [BENCH.replace(".ends\n", ""), BENCH.replace(".control\n", ""),
                                  BENCH.replace(".subckt cell a b\n", ""), ""])
def test_garbled_bench_deck_fails(tmp_path, text):
    (tmp_path / "bench.spice").write_text(text)
    with pytest.raises(MeasureError):
        noise.bench_lines(tmp_path / "bench.spice")


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.bench_lines(tmp_path / "none.spice")


def test_read_values_takes_printed_numbers():
    log = "Doing analysis at TEMP = 27.000000\nhold_uvrms = 5.334e+01\n  input_uvrms = 1.0029e+02\nnote: x = y z\n"
    assert noise.read_values(log) == {"hold_uvrms": 53.34, "input_uvrms": 100.29}


@pytest.mark.parametrize("log", ["input_uvrms = 1.0e+02\ninput_uvrms = 9.0e+01\n", "input_uvrms = 1.0e+0x\n",
                                 "input_uvrms = nan\n", "input_uvrms = inf\n"])
def test_garbled_or_repeated_values_fail(log):
    with pytest.raises(MeasureError):
        noise.read_values(log)


def test_ngspice_error_fails(tmp_path):
    assert shutil.which("ngspice"), "the test needs ngspice"
    deck = "* broken\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="^ngspice: "):
        noise.simulate(deck, tmp_path)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_DIR": "x", "SIGNOFF_NETLIST": "y", "SIGNOFF_HEADER": "z"},
                                         {"SIGNOFF_DIR": "x", "SIGNOFF_NETLIST": "y", "SIGNOFF_HEADER": "z",
                                          "SIGNOFF_CORNER": "tt", "SIGNOFF_STATIC": "one"}])
def test_missing_or_garbled_setting_fails(environment):
    with pytest.raises(MeasureError):
        noise.setting(environment)


@pytest.mark.parametrize("corner, seed, static, runs", [("tt", "", None, True), ("tt", "", "1", True),
                                                        ("tt", "", "0", False), ("tt", "3", None, False),
                                                        ("ff_hot", "", None, False)])
def test_static_case_runs_at_tt_alone_without_a_seed(corner, seed, static, runs):
    environment = {"SIGNOFF_DIR": "x", "SIGNOFF_NETLIST": "y", "SIGNOFF_HEADER": "z", "SIGNOFF_CORNER": corner,
                   "SIGNOFF_SEED": seed} | ({} if static is None else {"SIGNOFF_STATIC": static})
    assert noise.setting(environment).runs_static == runs
