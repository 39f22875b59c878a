# ---------------------------------------------------------------------------
# test_measure.py  Residue and settling measurements on synthetic runs
# ---------------------------------------------------------------------------

import functools
import json
import math
import os
import subprocess
from pathlib import Path

import pytest

from anistage.measure import residue, settle, waveform
from anistage.measure.waveform import CommonModeOff, MeasureError, Point

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

VCMO     = 1.65
VREF     = 1.0
SPACING  = 10e-9     # s, between sample times
HOLD     = 3e-9      # s, flat either side of a sample time
DC       = 0.005
DG       = -0.002
OFFSET   = 0.003     # V


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def write_waveform(path, levels):
    """wrdata layout of (time, r, common-mode offset) levels, each held flat around its time."""
    rows = ["time v(voutp) v(voutn)"]
    for time, differential, shift in levels:
        common = VCMO + shift
        for row_time in (time - HOLD, time, time + HOLD):
            rows.append(f" {row_time:.15e}  {common + differential / 2:.15e}  {common - differential / 2:.15e}")
    path.write_text("\n".join(rows) + "\n")


def sweep(count=41):
    """(x, d, n) over ±1.25·vref, with d from comparator thresholds at ±0.25·vref."""
    for index in range(count):
        x = -1.25 * VREF + 2.5 * VREF * index / (count - 1)
        digit = 1 if x > 0.25 * VREF else -1 if x < -0.25 * VREF else 0
        for swap in (1, -1):
            yield x, digit, swap


def stage(x, digit, swap, dc=DC, dg=DG, offset=OFFSET):
    return (1 + dg) * (2 * x * (1 + swap * dc / 2) - digit * (1 + swap * dc) * VREF) + offset


def residue_schedule(folder, inputs, residues=None, shifts=None):
    residues = [stage(*item) for item in inputs] if residues is None else residues
    shifts = [0.0] * len(inputs) if shifts is None else shifts
    times = [(index + 1) * SPACING for index in range(len(inputs))]
    write_waveform(folder / "residue.txt", zip(times, residues, shifts))
    return {"waveform": "residue", "vcmo": VCMO, "cm_limit_v": 0.01, "vref": VREF, "line_limit_v": 0.001,
            "samples": [{"t": time, "x": x, "d": digit, "n": swap}
                        for time, (x, digit, swap) in zip(times, inputs)]}


def settle_schedule(folder, cases, shifts=None):
    """cases are (name, r at t_settle, r at t_final); shifts are common-mode offsets at both times of each."""
    levels, samples = [], []
    shifts = [(0.0, 0.0)] * len(cases) if shifts is None else shifts
    for index, ((name, early, late), (early_shift, late_shift)) in enumerate(zip(cases, shifts)):
        t_settle, t_final = (2 * index + 1) * SPACING, (2 * index + 2) * SPACING
        levels += [(t_settle, early, early_shift), (t_final, late, late_shift)]
        samples.append({"name": name, "t_settle": t_settle, "t_final": t_final})
    write_waveform(folder / "settle.txt", levels)
    return {"waveform": "settle", "vcmo": VCMO, "cm_limit_v": 0.01, "samples": samples}


@functools.cache
def python3():
    """The interpreter that python3 on the PATH starts."""
    # A pyenv shim takes longer than the measurement itself, so it is resolved once.
    return subprocess.run(["python3", "-c", "import sys; print(sys.executable)"], capture_output=True,
                          text=True, check=True).stdout.strip()


def run(module, schedule, folder, tmp_path):
    path = tmp_path / "schedule.json"
    path.write_text(json.dumps(schedule) if isinstance(schedule, dict) else schedule)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([python3(), "-m", f"anistage.measure.{module}", str(path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def assert_error(result, reason):
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr


# ---------------------------------------------------------------------------
# Waveform reader
# ---------------------------------------------------------------------------

def test_values_between_and_on_rows(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(voutp) v(voutn)\n0 1.6 1.7\n10e-9 1.7 1.6\n10e-9 1.8 1.5\n20e-9 1.8 1.5\n")
    wave = waveform.read_waveform(path)

    assert wave.at(5e-9) == pytest.approx((1.65, 1.65))
    # a repeated time takes its last row, on it and after it
    assert wave.at(10e-9) == (1.8, 1.5)
    assert wave.at(15e-9) == pytest.approx((1.8, 1.5))
    assert wave.at(0) == (1.6, 1.7)
    assert wave.at(20e-9) == (1.8, 1.5)


@pytest.mark.parametrize("time", [-1e-15, 20e-9 + 1e-15], ids=["before", "after"])
def test_time_outside_the_run_is_an_error(tmp_path, time):
    path = tmp_path / "run.txt"
    path.write_text("time v(voutp) v(voutn)\n0 1.6 1.7\n20e-9 1.8 1.5\n")
    with pytest.raises(MeasureError, match="outside the run"):
        waveform.read_waveform(path).at(time)


@pytest.mark.parametrize("name, reason", [
    ("waveform_garbled.txt", "line 3 can't be read as numbers"),
    ("waveform_columns.txt", "line 3 holds 2 values, not 3"),
    ("waveform_backwards.txt", "line 4 goes back in time"),
    ("waveform_headless.txt", "line 1 is not a header"),
])
def test_damaged_waveform_is_an_error(name, reason):
    with pytest.raises(MeasureError, match=reason):
        waveform.read_waveform(CASES / name)


@pytest.mark.parametrize("text, reason", [
    ("", "is empty"),
    ("time v(voutp)\n0 1.6\n1e-9 1.6\n", "line 1 is not a header"),
    ("time v(voutp) v(voutn)\n0 1.6 1.7 1.8\n1e-9 1.6 1.7\n", "line 2 holds 4 values"),
    ("time v(voutp) v(voutn)\n0 1.6 nan\n1e-9 1.6 1.7\n", "not finite"),
    ("time v(voutp) v(voutn)\n0 1.6 1.7\n", "needs at least 2 data rows but holds 1"),
])
def test_short_or_odd_waveform_is_an_error(tmp_path, text, reason):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        waveform.read_waveform(path)


@pytest.mark.parametrize("header, count", [("time v(voutp) v(voutp)", 3), ("time v(a) v(b) v(a)", None),
                                           ("time time v(a)", None)])
def test_repeated_vector_name_is_an_error(tmp_path, header, count):
    path = tmp_path / "run.txt"
    width = len(header.split())
    path.write_text(f"{header}\n" + "".join(f"{time} " + " 1.6" * (width - 1) + "\n" for time in (0, 1e-9)))
    with pytest.raises(MeasureError, match="run.txt line 1 repeats a vector name"):
        waveform.read_table(path, count)


def test_two_rows_are_enough(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(voutp) v(voutn)\n0 1.6 1.7\n0 1.7 1.6\n")
    assert waveform.read_waveform(path).at(0) == (1.7, 1.6)


def test_missing_waveform_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        waveform.read_waveform(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# Common mode
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [0.00999, -0.00999])
def test_common_mode_just_inside_passes(shift):
    points = [Point(1e-9, 0.5, VCMO), Point(2e-9, 0.5, VCMO + shift)]
    waveform.CommonMode(VCMO, 0.01).check(points)


@pytest.mark.parametrize("shift", [0.01001, -0.01001])
def test_common_mode_just_outside_fails(shift):
    points = [Point(1e-9, 0.5, VCMO), Point(2e-9, 0.5, VCMO + shift)]
    with pytest.raises(CommonModeOff) as failure:
        waveform.CommonMode(VCMO, 0.01).check(points)
    assert str(failure.value) == "the output common mode is off by 10.01 mV at 2 ns"


@pytest.mark.parametrize("worst_first", [True, False], ids=["worst_first", "worst_last"])
def test_common_mode_reports_the_worst_point(worst_first):
    points = [Point(3e-9, 0.5, VCMO - 0.015), Point(4e-9, 0.5, VCMO + 0.012)]
    points = points if worst_first else points[::-1]
    with pytest.raises(CommonModeOff) as failure:
        waveform.CommonMode(VCMO, 0.01).check(points)
    assert str(failure.value) == "the output common mode is off by 15 mV at 3 ns"


# ---------------------------------------------------------------------------
# Residue fit
# ---------------------------------------------------------------------------

def test_fit_recovers_the_stage_by_hand(tmp_path):
    # The file holds the model itself, so a, b and c return to within rounding. With dC = 0.5 %,
    # dg = -0.2 % and a 3 mV offset, r at x = vref and d = 1 is 0.998 + 0.003 = 1.001 V in either
    # swap state. The largest |r| is at x = 1.25 V with N = +1:
    #   0.998 * (2.5 * 1.0025 - 1.005) + 0.003 = 1.5012475 V, so 3.002495 Vpp
    found = dict(residue.measure(residue_schedule(tmp_path, list(sweep())), tmp_path))
    assert found["dc_pct"] == pytest.approx(100 * DC, rel=1e-6)
    assert found["dg_pct"] == pytest.approx(100 * DG, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(1000 * OFFSET, rel=1e-6)
    assert found["fit_rms_mv"] < 1e-6
    assert found["swing_vpp"] == pytest.approx(3.002495, rel=1e-9)
    assert found["samples"] == 82


def test_compressed_outer_samples_end_the_swing(tmp_path):
    # Every |r| beyond 1.1 V is shrunk by 2 mV. The largest left untouched is 1.001 V at x = vref,
    # and the smallest shrunk one is 1.1194 V, so the swing is 2.002 Vpp.
    inputs = list(sweep())
    ideal = [stage(*item) for item in inputs]
    residues = [value - math.copysign(0.002, value) if abs(value) > 1.1 else value for value in ideal]
    result = run("residue", residue_schedule(tmp_path, inputs, residues), tmp_path, tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "swing_vpp = 2.002"
    assert list(figures(result.stdout)) == ["swing_vpp", "dc_pct", "dg_pct", "offset_mv", "fit_rms_mv", "samples"]
    assert figures(result.stdout)["dc_pct"] == pytest.approx(100 * DC, rel=1e-5)


def test_residue_script_reports_the_fit(tmp_path):
    result = run("residue", residue_schedule(tmp_path, list(sweep())), tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert lines[1:4] == ["dc_pct = 0.5", "dg_pct = -0.2", "offset_mv = 3"]
    assert lines[5] == "samples = 82"


def test_inner_half_is_taken_from_either_side():
    # With d = 0, u is 2x. The largest |u| is 1.5 on either side, so the inner half ends at 0.75.
    def samples(xs):
        return [residue.Sample(x, 0, 1, VREF, 2 * x) for x in xs]
    for xs in ([-0.75, 0.3, 0.35, 0.4], [0.75, -0.3, -0.35, -0.4]):
        assert [sample.x for sample in residue.inner_half(samples(xs))] == xs[1:3]


@pytest.mark.parametrize("pivot, singular", [(0.99e-12, True), (1.01e-12, False)])
def test_pivot_floor(pivot, singular):
    matrix = [[0.0, 1.0, 0.0], [1.0, 0.0, 0.0], [0.0, 0.0, pivot]]
    if singular:
        with pytest.raises(MeasureError, match="singular"):
            residue.solve(matrix, [1.0, 2.0, pivot])
    else:
        assert residue.solve(matrix, [1.0, 2.0, pivot]) == pytest.approx([2.0, 1.0, 1.0])


def test_one_swap_state_cannot_be_fitted(tmp_path):
    inputs = [item for item in sweep() if item[2] == 1]
    with pytest.raises(MeasureError, match="one swap state only"):
        residue.measure(residue_schedule(tmp_path, inputs), tmp_path)


def test_one_input_cannot_be_fitted(tmp_path):
    inputs = [(0.1, 0, 1), (0.1, 0, -1), (1.2, 1, 1)]
    with pytest.raises(MeasureError, match="one value of d·vref − x only"):
        residue.measure(residue_schedule(tmp_path, inputs), tmp_path)


def test_singular_fit_stops_the_script(tmp_path):
    inputs = [item for item in sweep() if item[2] == -1]
    assert_error(run("residue", residue_schedule(tmp_path, inputs), tmp_path, tmp_path), "one swap state only")


# ---------------------------------------------------------------------------
# Swing
# ---------------------------------------------------------------------------

# Ideal samples with d = 0, so u = 2x, at unequal magnitudes on the two sides
POSITIVE = [0.1, 0.2, 0.3, 0.4]             # r 0.2 to 0.8 V
NEGATIVE = [-0.15, -0.25, -0.35, -0.45]     # r -0.3 to -0.9 V
IDEAL    = residue.Fit(1.0, 0.0, 0.0)


def swing_of(errors):
    """Swing of the ideal samples with the given line errors, V by x."""
    samples = [residue.Sample(x, 0, 1, VREF, 2 * x + errors.get(x, 0.0)) for x in POSITIVE + NEGATIVE]
    return residue.swing(samples, IDEAL, 0.001)


@pytest.mark.parametrize("x, error, expected", [
    (0.3, -0.00101, 1.0),      # ends at 0.6 V, so 0.5 V is the last good one
    (-0.35, 0.00101, 1.2),     # ends at -0.7 V, so 0.6 V is the last good one
    (0.3, -0.00099, 1.8),
    (-0.35, 0.00099, 1.8),
], ids=["positive_outside", "negative_outside", "positive_inside", "negative_inside"])
def test_line_error_just_past_the_limit_ends_the_swing(x, error, expected):
    assert swing_of({x: error}) == pytest.approx(expected)


@pytest.mark.parametrize("side", [1, -1], ids=["smaller_positive", "smaller_negative"])
@pytest.mark.parametrize("order", [1, -1], ids=["smaller_first", "smaller_last"])
def test_swing_ends_at_the_smallest_sample_outside(side, order):
    # two samples 2 mV off, at 0.602 V and 0.802 V, so 0.5 V is the last good one
    outside = [(0.3 * side, 0.6 * side + 0.002 * side), (-0.4 * side, -0.8 * side - 0.002 * side)]
    within = [(x * side, 2 * x * side) for x in (0.1, -0.2, 0.25, -0.45)]
    samples = [residue.Sample(x, 0, 1, VREF, value) for x, value in outside[::order] + within]
    assert residue.swing(samples, IDEAL, 0.001) == pytest.approx(1.0)


def test_no_swing_when_the_smallest_sample_is_outside():
    assert swing_of({0.1: 0.002}) == 0.0


# ---------------------------------------------------------------------------
# Residue script
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("shift, status", [(0.00999, 0), (0.01001, 1), (-0.01001, 1)])
def test_residue_common_mode_limit(tmp_path, shift, status):
    inputs = list(sweep())
    shifts = [0.0] * len(inputs)
    shifts[12] = shift
    result = run("residue", residue_schedule(tmp_path, inputs, shifts=shifts), tmp_path, tmp_path)
    assert result.returncode == status
    if status:
        assert result.stdout == "swing_vpp = failed, the output common mode is off by 10.01 mV at 130 ns\n"
    else:
        assert figures(result.stdout)["swing_vpp"] == pytest.approx(3.002495, rel=1e-5)


def test_missing_waveform_stops_the_script(tmp_path):
    schedule = residue_schedule(tmp_path, list(sweep()))
    (tmp_path / "residue.txt").unlink()
    assert_error(run("residue", schedule, tmp_path, tmp_path), "residue.txt: no such waveform")


@pytest.mark.parametrize("name", ["waveform_garbled", "waveform_columns", "waveform_backwards"])
def test_damaged_waveform_stops_the_script(tmp_path, name):
    schedule = residue_schedule(tmp_path, list(sweep())[:6])
    schedule["waveform"] = name
    assert_error(run("residue", schedule, CASES, tmp_path), f"{name}.txt line")


def test_sample_outside_the_run_stops_the_script(tmp_path):
    schedule = residue_schedule(tmp_path, list(sweep()))
    schedule["samples"][-1]["t"] += HOLD + 1e-12
    assert_error(run("residue", schedule, tmp_path, tmp_path), "outside the run")


@pytest.mark.parametrize("key", ["waveform", "vcmo", "cm_limit_v", "vref", "line_limit_v", "samples"])
def test_missing_residue_key_is_an_error(tmp_path, key):
    schedule = residue_schedule(tmp_path, list(sweep()))
    del schedule[key]
    with pytest.raises(MeasureError, match=f"schedule has no \"{key}\""):
        residue.measure(schedule, tmp_path)


@pytest.mark.parametrize("key", ["t", "x", "d", "n"])
def test_missing_sample_key_is_an_error(tmp_path, key):
    schedule = residue_schedule(tmp_path, list(sweep()))
    del schedule["samples"][3][key]
    with pytest.raises(MeasureError, match=f"sample 3 has no \"{key}\""):
        residue.measure(schedule, tmp_path)


@pytest.mark.parametrize("key, value", [("d", 2), ("n", 0), ("x", "0.1"), ("t", True)])
def test_bad_sample_value_is_an_error(tmp_path, key, value):
    schedule = residue_schedule(tmp_path, list(sweep()))
    schedule["samples"][3][key] = value
    with pytest.raises(MeasureError, match="sample 3"):
        residue.measure(schedule, tmp_path)


def test_malformed_schedule_stops_the_script(tmp_path):
    assert_error(run("residue", "{\"waveform\": \"residue\",", tmp_path, tmp_path), "unreadable schedule")


def test_missing_signoff_dir_stops_the_script(tmp_path):
    path = tmp_path / "schedule.json"
    path.write_text(json.dumps(residue_schedule(tmp_path, list(sweep()))))
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([python3(), "-m", "anistage.measure.residue", str(path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert_error(result, "SIGNOFF_DIR is not set")


def test_scripts_need_only_the_standard_library():
    # -S leaves out site-packages, where numpy would come from
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([python3(), "-S", "-c", "import anistage.measure.residue, anistage.measure.settle"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

SETTLE_CASES = [("pos_swap0", 0.9995, 1.0), ("pos_swap1", 0.999, 1.0), ("neg_swap0", -0.998, -1.0)]


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_settle_reports_every_case_and_the_worst(tmp_path, order):
    cases = SETTLE_CASES[::order]
    result = run("settle", settle_schedule(tmp_path, cases), tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"pos_swap0": "0.05", "pos_swap1": "0.1", "neg_swap0": "0.2"}
    lines = [f"{name}_pct = {expected[name]}" for name, _, _ in cases]
    assert result.stdout.splitlines() == lines + ["error_pct = 0.2"]


@pytest.mark.parametrize("final, error", [(0.00099, True), (0.00101, False)])
def test_final_residue_floor(tmp_path, final, error):
    schedule = settle_schedule(tmp_path, [("zero_swap0", -final, -final)])
    if error:
        with pytest.raises(MeasureError, match="below 1 mV"):
            settle.measure(schedule, tmp_path)
    else:
        assert dict(settle.measure(schedule, tmp_path))["error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("at", ["t_settle", "t_final"])
@pytest.mark.parametrize("shift, status", [(0.00999, 0), (0.01001, 1)])
def test_settle_common_mode_limit_at_both_times(tmp_path, at, shift, status):
    shifts = [(0.0, 0.0)] * len(SETTLE_CASES)
    shifts[1] = (shift, 0.0) if at == "t_settle" else (0.0, -shift)
    result = run("settle", settle_schedule(tmp_path, SETTLE_CASES, shifts), tmp_path, tmp_path)
    assert result.returncode == status
    if status:
        time = 30 if at == "t_settle" else 40
        assert result.stdout == f"error_pct = failed, the output common mode is off by 10.01 mV at {time} ns\n"


def test_empty_settle_schedule_stops_the_script(tmp_path):
    schedule = settle_schedule(tmp_path, SETTLE_CASES)
    schedule["samples"] = []
    assert_error(run("settle", schedule, tmp_path, tmp_path), "schedule \"samples\" is empty")


@pytest.mark.parametrize("key", ["name", "t_settle", "t_final"])
def test_missing_settle_key_is_an_error(tmp_path, key):
    schedule = settle_schedule(tmp_path, SETTLE_CASES)
    del schedule["samples"][2][key]
    with pytest.raises(MeasureError, match=f"sample 2 has no \"{key}\""):
        settle.measure(schedule, tmp_path)


def test_repeated_case_name_is_an_error(tmp_path):
    schedule = settle_schedule(tmp_path, SETTLE_CASES[:2])
    schedule["samples"][1]["name"] = "pos_swap0"
    with pytest.raises(MeasureError, match="repeats the name pos_swap0"):
        settle.measure(schedule, tmp_path)


def test_missing_settle_waveform_stops_the_script(tmp_path):
    schedule = settle_schedule(tmp_path, SETTLE_CASES)
    (tmp_path / "settle.txt").unlink()
    assert_error(run("settle", schedule, tmp_path, tmp_path), "settle.txt: no such waveform")


# ---------------------------------------------------------------------------
# Settling time and slew rate
# ---------------------------------------------------------------------------

RISE, WINDOW_END, FINAL_AT = 10e-9, 60e-9, 200e-9   # s


def settle_run(folder, cases, step=0.05e-9):
    """cases are (name, final residue, time constant, slope per side in V/s from -final); each starts at its own
    multiple of FINAL_AT, ramps at the slope until the exponential tail is slower and then decays."""
    rows, samples = ["time v(voutp) v(voutn)"], []
    for index, (name, final, tau, slope) in enumerate(cases):
        offset = index * FINAL_AT
        rise = offset + RISE
        ramp_end = (2 * abs(final) - tau * 2 * slope) / (2 * slope) if slope else 0.0
        time = offset
        while time <= offset + FINAL_AT - 1e-9 + 1e-15:
            elapsed = time - rise
            if elapsed <= 0:
                level = -final
            elif elapsed < ramp_end:
                level = -final + math.copysign(2 * slope * elapsed, final)
            else:
                start = -final + math.copysign(2 * slope * ramp_end, final) if slope else -final
                level = final + (start - final) * math.exp(-(elapsed - ramp_end) / tau)
            rows.append(f" {time:.15e}  {VCMO + level / 2:.15e}  {VCMO - level / 2:.15e}")
            time += step
        samples.append({"name": name, "t_settle": rise + 40e-9, "t_final": offset + FINAL_AT - 2e-9,
                        "t_rise": rise, "t_window": rise + WINDOW_END - RISE})
    (folder / "settle.txt").write_text("\n".join(rows) + "\n")
    return {"waveform": "settle", "vcmo": VCMO, "cm_limit_v": 0.01, "samples": samples, "accuracy_pct": 0.05}


def test_settling_time_of_one_exponential_by_hand(tmp_path):
    # from -1 V to +1 V, an error of 2 e^(-t/5 ns) relative to 1 V falls to 0.05 % after 5 ln 4000 = 41.47 ns
    found = dict(settle.measure(settle_run(tmp_path, [("pos_swap0", 1.0, 5e-9, 0.0)]), tmp_path))
    assert found["time_ns"] == pytest.approx(5 * math.log(4000), abs=0.01)
    assert found["pos_swap0_pct"] == pytest.approx(200 * math.exp(-8), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1], ids=["slow_last", "slow_first"])
def test_settling_time_is_the_slowest_case(tmp_path, order):
    # 5 ln 4000 = 41.47 ns against 4.5 ln 4000 = 37.32 ns
    cases = [("pos_swap0", 1.0, 5e-9, 0.0), ("neg_swap0", -1.0, 4.5e-9, 0.0)][::order]
    found = dict(settle.measure(settle_run(tmp_path, cases), tmp_path))
    assert found["time_ns"] == pytest.approx(5 * math.log(4000), abs=0.01)


@pytest.mark.parametrize("order", [1, -1], ids=["weak_last", "weak_first"])
def test_slew_rate_is_the_weakest_case(tmp_path, order):
    # ramps of 60 and 40 V/us a side from the opposite full scale, each until the 2 ns tail takes over
    cases = [("pos_swap0", 1.0, 2e-9, 60e6), ("neg_swap0", -1.0, 2e-9, 40e6)][::order]
    found = dict(settle.measure(settle_run(tmp_path, cases), tmp_path))
    assert found["slew_vus"] == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("tau, settled", [(10.0e-9 / math.log(4000) * 0.999, True),
                                          (50.0e-9 / math.log(4000) * 1.001, False)])
def test_error_at_the_end_of_the_window_gives_no_settling_time(tmp_path, tau, settled):
    # the window ends 50 ns after phi2 rises: a tail that reaches 0.05 % just after it has no settling time
    found = dict(settle.measure(settle_run(tmp_path, [("pos_swap0", 1.0, tau, 0.0)]), tmp_path))
    if settled:
        assert isinstance(found["time_ns"], float)
    else:
        assert found["time_ns"].startswith("failed, the error of pos_swap0 still reaches 0.05 %")
        assert "error_pct" in found


@pytest.mark.parametrize("key", ["t_rise", "t_window"])
def test_missing_window_key_is_an_error(tmp_path, key):
    schedule = settle_run(tmp_path, [("pos_swap0", 1.0, 5e-9, 0.0)])
    del schedule["samples"][0][key]
    with pytest.raises(MeasureError, match=f"sample 0 has no \"{key}\""):
        settle.measure(schedule, tmp_path)


def test_window_that_ends_before_it_starts_is_an_error(tmp_path):
    schedule = settle_run(tmp_path, [("pos_swap0", 1.0, 5e-9, 0.0)])
    schedule["samples"][0]["t_window"] = schedule["samples"][0]["t_rise"]
    with pytest.raises(MeasureError, match="not after"):
        settle.measure(schedule, tmp_path)
    schedule = settle_run(tmp_path, [("pos_swap0", 1.0, 5e-9, 0.0)])
    schedule["accuracy_pct"] = "0.05"
    with pytest.raises(MeasureError, match="accuracy_pct"):
        settle.measure(schedule, tmp_path)


def test_settle_script_prints_the_failed_settling_time(tmp_path):
    schedule = settle_run(tmp_path, [("pos_swap0", 1.0, 50e-9 / math.log(4000) * 1.01, 0.0)])
    result = run("settle", schedule, tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "time_ns = failed, the error of pos_swap0" in result.stdout and "error_pct = " in result.stdout
