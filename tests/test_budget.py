# ---------------------------------------------------------------------------
# test_budget.py  Residue budget, constraints and sizing
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import types

import numpy as np
import pytest

from anistage.budget import loop, mim, ota, predict, residue, sizing, stage as stage_module
from anistage.gmid import lookup

STAGE = stage_module.Stage()
CORNERS, LIMITS = stage_module.read_spec()


@pytest.fixture(scope="module")
def tables():
    return ota.Tables()


# ---------------------------------------------------------------------------
# Hand calculations
# ---------------------------------------------------------------------------

def test_feedback_factor_and_sampled_noise_by_hand():
    # Cs = Cf = 1 pF and Cp = 0.3 pF, at 125 C (398.15 K):
    #   beta = Cf / (Cs + Cf + Cp) = 1 / 2.3 = 0.4348
    #   v^2  = 2kT (Cs + Cf + Cp) / (Cs + Cf)^2
    #        = 2 * 1.381e-23 * 398.15 * 2.3e-12 / (2e-12)^2 = 6.32e-9 V^2, so 79.5 uVrms
    assert residue.feedback_factor(1e-12, 1e-12, 0.3e-12) == pytest.approx(0.4348, rel=0.10)
    assert math.sqrt(residue.sampled_noise(1e-12, 1e-12, 0.3e-12, 125.0)) == pytest.approx(79.5e-6, rel=0.10)


def test_static_error_by_hand():
    # A = 2000 and beta = 0.43 give 1 / 860 = 0.116 %
    assert residue.static_error(2000, 0.43) == pytest.approx(1.163e-3, rel=0.01)


def test_slew_rate_by_hand():
    # branch 110 uA under half the 360 uA tail: (110 + 180) / 2 = 145 uA into 3 pF, 48.3 V/us a side
    assert residue.slew_rate(360e-6, 110e-6, 3e-12) == pytest.approx(48.33e6, rel=1e-3)
    # branch above half the tail: both sides move half the tail, 60 V/us
    assert residue.slew_rate(360e-6, 250e-6, 3e-12) == pytest.approx(60e6, rel=1e-3)


def one_pole_time(step, slew, omega, accuracy):
    """Slewing until the one-pole loop at omega asks for less than the slew rate, then its exponential."""
    linear = min(step, slew / omega)
    return max(0.0, (step - linear) / slew) + math.log(linear / (accuracy * step)) / omega


def hold_loop(**changes):
    parts = dict(gm=2e-3, g_up=1e-9, g_cascode=1e3, c_fold=1e-18, c_out=1e-12, r_plate=1e-3, c_plate_f=0.0,
                 c_plate_s=0.0, cf=1e-12, cs=1e-12, cp=0.25e-12, r_next=1e-3, c_next=0.5e-12, c_plate_next=0.0,
                 r_top_next=1e-3, cp_next=0.0)
    parts.update(changes)
    return loop.HoldLoop(**parts)


def test_hold_loop_one_pole_by_hand():
    # beta = 1 / 2.25 = 0.444, C_L = 1 pF + Cf (1 - beta) = 0.556 pF + next stage 1 pF = 2.556 pF
    #   crossover = beta gm / C_L = 0.444 * 2 mS / 2.556 pF = 3.48e8 rad/s, margin 90 deg
    network = hold_loop()
    assert network.beta(1e6) == pytest.approx(0.4444, rel=1e-3)
    assert network.load(1e6) == pytest.approx(2.556e-12, rel=1e-3)
    crossover, margin = loop.margin(network)
    assert crossover == pytest.approx(3.478e8, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_held_share_by_hand():
    # the next stage's two 0.5 pF capacitors and 0.1 pF of plate sides a side hold 1.2 of 2.756 pF at the output
    network = hold_loop(c_plate_next=0.1e-12)
    assert network.load(1e6) == pytest.approx(2.756e-12, rel=1e-3)
    assert network.held_share(1e6) == pytest.approx(1.2 / 2.756, rel=1e-3)
    assert hold_loop(c_next=0.25e-12).held_share(1e6) < network.held_share(1e6)


def test_network_settling_of_one_exponential_by_hand():
    # error e^(-t/5 ns), no slewing: 0.05 % after 5 ln 2000 = 38.0 ns, e^-8 = 3.35e-4 at 40 ns
    times = np.linspace(0.0, 200e-9, 10001)
    found, time, slewing = residue.network_settling(0.5, 1e9, 2e8, times, np.exp(-times / 5e-9), 40e-9, 5e-4)
    assert slewing == 0.0
    assert time == pytest.approx(38.0e-9, abs=0.03e-9)
    assert found == pytest.approx(math.exp(-8), rel=1e-3)
    # slewing at 25 V/us from 0.5 V down to 25e6 / 2e8 = 0.125 V takes 15 ns, and the tail starts from a quarter
    found, time, slewing = residue.network_settling(0.5, 25e6, 2e8, times, np.exp(-times / 5e-9), 40e-9, 5e-4)
    assert slewing == pytest.approx(15e-9)
    assert time == pytest.approx(15e-9 + 5e-9 * math.log(500), abs=0.03e-9)


def realistic_loop(**changes):
    parts = dict(gm=2e-3, g_up=1e-9, g_cascode=1e-2, c_fold=50e-15, c_out=1e-12, r_plate=1.0, c_plate_f=10e-15,
                 c_plate_s=10e-15, cf=1e-12, cs=1e-12, cp=0.25e-12, r_next=1.0, c_next=0.5e-12, c_plate_next=10e-15,
                 r_top_next=1.0, cp_next=10e-15)
    parts.update(changes)
    return loop.HoldLoop(**parts)


def test_network_step_of_a_one_pole_loop_by_hand():
    # Cs feeds the step through Cf ahead of the OTA, a right-half-plane zero at gm/Cf, so the error starts
    # at 1 + ω_c·Cf/gm and falls as e^(-ω_c·t)
    network = realistic_loop()
    crossover, _ = loop.margin(network)
    times = np.array([5e-9, 10e-9])
    error = network.step_response(times)
    start = 1 + crossover * network.cf / network.gm
    assert error == pytest.approx(-start * np.exp(-crossover * times), rel=0.03)


def test_second_pole_at_80_degrees_settles_faster_than_one_pole_by_hand():
    # The folding node at g_cascode/c_fold = 1e-3/0.518e-12 = 1.93e9 rad/s, with ω_u = β·gm/C_L = 3.44e8 rad/s,
    # gives 80 deg. The closed loop s² + p2·s + ω_u·p2 has its slow root at p2/2·(1 − √(1 − 4ω_u/p2))
    # = 4.47e8 rad/s, 1.32 times the crossover of 3.39e8, and its step error falls to 0.05 % in 17.8 ns,
    # where one pole at the crossover takes ln(2000)/3.39e8 = 22.4 ns. The network's own response adds the
    # feed-through of Cf ahead of the OTA, which costs a little. This is why the one-pole floor reads the
    # fast corners, at 80 to 82 deg, slower than the settle bench.
    network = realistic_loop(g_cascode=1e-3, c_fold=0.518e-12)
    crossover, margin = loop.margin(network)
    assert margin == pytest.approx(80.0, abs=0.3)
    assert crossover == pytest.approx(3.39e8, rel=0.01)
    times = np.linspace(0.0, 200e-9, 20001)
    _, time, _ = residue.network_settling(0.5, 1e9, crossover, times, network.step_response(times), 40e-9, 5e-4)
    assert time == pytest.approx(17.8e-9, rel=0.03)
    assert time < 0.85 * one_pole_time(0.5, 1e9, crossover, 5e-4)


def test_doublet_of_the_next_summing_node_switch_slows_the_tail():
    times = np.linspace(0.0, 200e-9, 10001)
    network = realistic_loop(r_top_next=3e3)
    crossover, _ = loop.margin(network)
    _, time, _ = residue.network_settling(0.5, 1e9, crossover, times, network.step_response(times), 40e-9, 5e-4)
    assert time > 1.3 * one_pole_time(0.5, 1e9, crossover, 5e-4)


def cascode_loop(**changes):
    """One nfet cascode of 2 mS on a folding node of 20 uS, into 0.1 mS and 2 pF at the output, with the input
    pair and every switch out of the loop."""
    parts = dict(gm=0.0, g_up=1e-4, g_cascode=2e-3, g_fold=20e-6, c_fold=1.8e-12, c_out=2e-12, r_plate=1e12,
                 c_plate_f=1e-12, c_plate_s=1e-12, cf=1e-21, cs=1e-21, cp=1e-12, r_next=1e12, c_next=1e-21,
                 c_plate_next=1e-12, r_top_next=1.0, cp_next=0.0)
    parts.update(changes)
    return loop.HoldLoop(**parts)


def cascode_noise_by_hand(a, b, g, load, c):
    """∫0^∞ |H|² df of H = (a + sb)/(a + g + sb)·1/(load + sc): the cascode's channel current is degenerated
    by g below the folding node's pole (a + g)/b and passes whole above it.

    In x = ω², (a² + b²x)/(((a + g)² + b²x)(load² + c²x)) = A/((a + g)² + b²x) + B/(load² + c²x), and
    ∫0^∞ df/(p² + q²ω²) = 1/(4pq). Without the pole (b = 0) it is (a/(a + g))²/(4·load·c).
    """
    if b == 0:
        return (a / (a + g)) ** 2 / (4 * load * c)
    first = (a * a - (a + g) ** 2) / (load ** 2 - c ** 2 * (a + g) ** 2 / b ** 2)
    second = 1 - first * c ** 2 / b ** 2
    return first / (4 * (a + g) * b) + second / (4 * load * c)


@pytest.mark.parametrize("c_fold", [0.0, 1.8e-12])
def test_cascode_noise_of_one_cascode_by_hand(c_fold):
    # 1.8 pF puts the folding node's pole at 2.02 mS / 1.8 pF = 1.1e9 rad/s, above the output's 5e7 rad/s,
    # so the cascode's current reaches the output whole from there up: 5.34e13 against 1.23e11 V²/(A²/Hz)
    network = cascode_loop(c_fold=c_fold)
    quiet = types.SimpleNamespace(sth=0.0, sfl=0.0)
    points = {group: quiet for group in ota.NOISE_SOURCES} | {"ncas": types.SimpleNamespace(sth=1e-24, sfl=0.0)}
    exponents = {group: 1.0 for group in ota.NOISE_SOURCES}
    found = ota.hold_noise(network, points, exponents, 1e12, 27.0, low=1.0, high=1e12, at="out")
    wanted = 2 * 1e-24 * cascode_noise_by_hand(20e-6, c_fold, 2e-3, 1e-4, 2e-12)
    assert found["ncas"] == pytest.approx(wanted, rel=0.01)
    assert wanted == pytest.approx(2e-24 * (1.23e11 if c_fold == 0 else 5.34e13), rel=0.01)
    assert all(found[group] == 0.0 for group in ota.NOISE_SOURCES if group != "ncas")
    # the folding node's own noise current takes the same path without the cascode's degeneration
    assert ota.hold_noise(network, points | {"ncas": quiet, "nsrc": points["ncas"]}, exponents, 1e12, 27.0, low=1.0,
                          high=1e12, at="out")["nsrc"] > found["ncas"]


def test_pfet_source_reaches_the_output_through_its_cascode_by_hand():
    # The pfet source's current divides between its cascode's gm + gmb and its own node: at 1 mS against
    # 0.3 pF that is 1/(1 + jω·0.3 ns), and at the output 0.1 mS with 2 pF. |v/i|² at 10 MHz is
    # 1/(1 + 0.0189²)/(1e-8 + (2π·1e7·2e-12)²) = 3.88e7 V²/A², and at 1 GHz the node passes 0.22 of the power
    network = cascode_loop(g_pcas=1e-3, g_top=1e-9, c_top=0.3e-12, g_up=1e-4)
    gains = network.noise_gains([1e7, 1e9], {"psrc": ("top", None)})["psrc"]
    for frequency, gain in zip((1e7, 1e9), gains):
        omega = 2 * math.pi * frequency
        wanted = 1 / (1 + (omega * 0.3e-12 / 1e-3) ** 2) / (1e-8 + (omega * 2e-12) ** 2)
        assert gain == pytest.approx(wanted, rel=0.01)
    assert gains[0] == pytest.approx(3.88e7, rel=0.01)


def test_held_voltage_is_the_output_through_the_next_stage_sampling_pole_by_hand():
    # The next stage's two plates of a half, 1 pF each, through its input switches of 2 kOhm each and its
    # summing-node switch of 500 Ohm: the held voltage is the output through one pole of
    # tau = (2 kOhm/2 + 500 Ohm)·2 pF = 3 ns, at 53 MHz. At 100 MHz |H|² = 1/(1 + (2π·1e8·3e-9)²) = 0.220.
    network = cascode_loop(r_next=2e3, c_next=1e-12, c_plate_next=0.0, r_top_next=500.0, cp_next=0.0)
    frequencies = [1e6, 1e8, 1e9]
    out = network.noise_gains(frequencies, {"psrc": ("ota", None)})["psrc"]
    held = network.noise_gains(frequencies, {"psrc": ("ota", None)}, at="held")["psrc"]
    for frequency, ratio in zip(frequencies, held / out):
        assert ratio == pytest.approx(1 / (1 + (2 * math.pi * frequency * 3e-9) ** 2), rel=0.01)
    assert (held / out)[1] == pytest.approx(0.220, rel=0.01)
    # every group's noise is filtered by the same pole, so the held noise is less than the output's
    points = {group: types.SimpleNamespace(sth=1e-24, sfl=0.0) for group in ota.NOISE_SOURCES}
    exponents = {group: 1.0 for group in ota.NOISE_SOURCES}
    held_noise = ota.hold_noise(network, points, exponents, 1e3, 27.0)
    out_noise = ota.hold_noise(network, points, exponents, 1e3, 27.0, at="out")
    assert all(0 < held_noise[group] < out_noise[group] for group in held_noise)
    with pytest.raises(loop.LoopError):
        network.noise_gains(frequencies, {"psrc": ("ota", None)}, at="pins")


def test_switch_branch_is_a_pole_zero_pair():
    # Ron of the next stage's input gates with its 1 pF gives tau = 1 ns. Lumped as a pure pole at
    # 1e9 rad/s it would cost atan(3.5e8 / 1e9) = 19 deg. As a series RC across the load its zero
    # comes first, so it gives a little lead instead.
    _, margin = loop.margin(hold_loop(r_next=2e3))
    assert margin > 90.0
    # Ron of the plate switches at 1 ns with Cf lags the returned signal and leads the load, and the
    # two nearly cancel where three pure poles would have cost 19 deg each
    _, margin = loop.margin(hold_loop(r_plate=1e3))
    assert abs(margin - 90.0) < 5.0


def test_folding_node_is_a_true_pole():
    # the folding node at 1e9 rad/s is in the signal path: 90 - atan(3.4e8 / 1e9) = 71 deg
    _, margin = loop.margin(hold_loop(g_cascode=1e-3, c_fold=1e-12))
    assert margin == pytest.approx(90.0 - math.degrees(math.atan(3.4e8 / 1e9)), abs=1.5)


def test_loop_without_gain_is_refused():
    with pytest.raises(loop.LoopError, match="below one"):
        loop.margin(hold_loop(gm=1e-12, g_up=1e-3))


def test_mim_density_from_kit():
    # the kit's cap_mim_m3_1: 2 fF/um2 and 0.15 um grown on each side at the nominal corner
    unit = mim.mim("nom").capacitance(6.0)
    assert unit == pytest.approx(2e-15 * 6.15 ** 2, rel=1e-9)
    assert mim.mim("low").capacitance(6.0) < unit < mim.mim("high").capacitance(6.0)


def test_unknown_passive_corner_refused():
    with pytest.raises(mim.MimError, match="typical"):
        mim.mim("typical")


# ---------------------------------------------------------------------------
# Constraints and corners
# ---------------------------------------------------------------------------

RULES = sizing.constraints(LIMITS, STAGE)


@pytest.mark.parametrize("rule", RULES, ids=[rule.name for rule in RULES])
def test_just_past_each_limit_is_refused(rule):
    step = 1e-6 * rule.scale
    outside = rule.target - step if rule.bound == "min" else rule.target + step
    inside = rule.target + step if rule.bound == "min" else rule.target - step
    assert not rule.met(outside)
    assert rule.met(inside)
    figures = {"tt": {rule.figure: inside}, "ss_hot": {rule.figure: outside}}
    assert sizing.misses(figures, [rule]) == [(rule, "ss_hot", outside)]


@pytest.mark.parametrize("rule", [RULES[0], RULES[2]], ids=["min", "max"])
def test_worst_corner_in_both_orders(rule):
    good, bad = (rule.target + rule.scale, rule.target - rule.scale)
    if rule.bound == "max":
        good, bad = bad, good
    forward = {"tt": {rule.figure: good}, "ff_hot": {rule.figure: bad}}
    backward = {"ff_hot": {rule.figure: bad}, "tt": {rule.figure: good}}
    assert sizing.worst(forward, rule) == ("ff_hot", bad)
    assert sizing.worst(backward, rule) == ("ff_hot", bad)


def test_limits_are_the_locked_ones():
    assert (LIMITS.gain_db, LIMITS.phase_deg, LIMITS.settle_pct, LIMITS.noise_uv, LIMITS.current_ma) == (66, 60, 0.1, 150, 2)
    assert [corner.passive for corner in CORNERS] == ["nom", "high", "high", "low", "low"]


# ---------------------------------------------------------------------------
# Sizing on the tables
# ---------------------------------------------------------------------------

def test_start_design_evaluates_everywhere(tables):
    found = sizing.evaluate(STAGE, sizing.start_design(), tables, CORNERS)
    assert set(found.figures) == {corner.name for corner in CORNERS}
    tt = found.figures["tt"]
    cs = sizing.start_design().units * mim.mim("nom").capacitance(ota.UNIT_SIDE)
    assert tt["beta"] == pytest.approx(residue.feedback_factor(cs, cs, tt["cp_ff"] * 1e-15), rel=1e-6)
    assert 0 < tt["static_pct"] < 1 and 40 < tt["gain_db"] < 100


def test_slow_corner_is_slowest(tables):
    found = sizing.evaluate(STAGE, sizing.start_design(), tables, CORNERS)
    unity = {name: figures["unity_mhz"] for name, figures in found.figures.items()}
    assert min(unity, key=unity.get) == "ss_hot"


def test_infeasible_specification_names_its_cause(tables):
    strict = dataclasses.replace(LIMITS, current_ma=0.2)
    with pytest.raises(sizing.InfeasibleError, match="current"):
        sizing.size(STAGE, strict, CORNERS, tables, iterations=2)


def test_fixed_unit_count_stays_whole(tables, monkeypatch):
    # Once rounded up, the unit count is not a coordinate that the optimiser may move: an optimiser that goes
    # to the far corner of the bounds it is given still returns 9 units.
    def far_corner(fun, start, bounds, **_):
        return types.SimpleNamespace(x=np.array([high for _, high in bounds]), message="far corner")

    monkeypatch.setattr(sizing, "minimize", far_corner)
    design, _ = sizing.optimise(STAGE, LIMITS, CORNERS, tables, sizing.start_design(), fixed_units=9.0)
    assert design.units == 9.0
    assert design.tail == sizing.TAIL[1]


def outcome(start, current):
    figures = {"tt": {"current_ma": current}, "ss_hot": {"current_ma": current}}
    return sizing.Outcome(start, sizing.Evaluation(None, {}, {}, figures))


def test_least_current_start_is_kept_in_either_order():
    low, high = outcome("generic", 0.95), outcome("near", 0.96)
    assert sizing.least([low, high]).start == "generic"
    assert sizing.least([high, low]).start == "generic"
    # a start without a design is passed over however low it would have been
    failed = sizing.Outcome("sources", reason="no design meets the specification")
    assert sizing.least([failed, high]).start == "near"
    assert sizing.least([high, failed, low]).start == "generic"


def test_no_start_with_a_design_names_every_start():
    outcomes = [sizing.Outcome(name, reason=f"{name} failed") for name in sizing.STARTS]
    with pytest.raises(sizing.InfeasibleError, match="generic failed.*sources failed.*near failed"):
        sizing.least(outcomes)
    with pytest.raises(sizing.InfeasibleError):
        sizing.least([])


def test_every_start_lies_inside_the_bounds():
    assert len(sizing.STARTS) >= 3 and "generic" in sizing.STARTS
    low, high = np.array(sizing.bounds()).T
    for name in sizing.STARTS:
        vector = sizing.from_design(sizing.start_design(name))
        assert np.all(low - 1e-12 <= vector) and np.all(vector <= high + 1e-12), name
    generic = sizing.start_design("generic")
    assert generic.length["in"] == sizing.LENGTH["in"][1] and generic.length["psrc"] == sizing.LENGTH["psrc"][0]
    with pytest.raises(KeyError, match="no start"):
        sizing.start_design("missing")


def test_missing_table_names_make_target(tmp_path):
    with pytest.raises(lookup.TableError, match="make tables"):
        sizing.evaluate(STAGE, sizing.start_design(), ota.Tables(tmp_path), CORNERS)


def test_garbled_design_file_refused(tmp_path):
    path = tmp_path / "mdac15.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError, match="not a sizing result"):
        sizing.read_design(path)
    path.write_text(json.dumps({"generator": "anistage.budget.sizing"}))
    with pytest.raises(ValueError, match="lacks devices"):
        sizing.read_design(path)
    with pytest.raises(FileNotFoundError, match="make sizing"):
        sizing.read_design(tmp_path / "absent.json")


def test_garbled_limits_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "ota_gain"\n')
    with pytest.raises(stage_module.SpecError, match="corner"):
        stage_module.read_spec(path)
    path.write_text("not = [toml")
    with pytest.raises(stage_module.SpecError, match="not TOML"):
        stage_module.read_spec(path)


ROWS = sizing.rows(LIMITS, STAGE)


@pytest.mark.parametrize("row, rule", ROWS, ids=[rule.name for _, rule in ROWS])
def test_prediction_crosses_a_row_just_past_its_limit(row, rule):
    step = 1e-6 * rule.scale
    past = rule.limit - step if rule.bound == "min" else rule.limit + step
    within = rule.limit + step if rule.bound == "min" else rule.limit - step
    figures = {name: {other.figure: (other.limit + other.scale if other.bound == "min" else other.limit - other.scale)
                      for _, other in ROWS} for name in ("tt", "ss_hot")}
    assert sizing.crossed(figures, LIMITS, STAGE) == {}
    figures["ss_hot"][rule.figure] = within
    assert sizing.crossed(figures, LIMITS, STAGE) == {}
    figures["ss_hot"][rule.figure] = past
    assert sizing.crossed(figures, LIMITS, STAGE) == {row: (rule.figure, past, "ss_hot")}


# ---------------------------------------------------------------------------
# Predictions from patched copies
# ---------------------------------------------------------------------------

CASES = predict.ROOT / "tests" / "cases"


def test_every_planted_sizing_patch_applies(tmp_path):
    for name, (patch, _) in predict.FAULTS.items():
        target = tmp_path / name
        predict.copy_project(predict.ROOT, target)
        predict.apply_patch(predict.ROOT / patch, target)
        assert (predict.ROOT / patch).read_text().startswith("Deliberate test bug")


def test_patch_that_does_not_apply_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="does not apply"):
        predict.predict("garbled", CASES / "garbled.patch", tmp_path, lookup.ROOT, predict.ROOT / ".venv",
                        stage_module.LIMITS)
    with pytest.raises(predict.PredictionError, match="no patch"):
        predict.apply_patch(CASES / "absent.patch", tmp_path)


def test_copy_whose_sizing_fails_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="sizing of the copy failed"):
        predict.predict("refused", CASES / "sizing_refuses.patch", tmp_path, lookup.ROOT, predict.ROOT / ".venv",
                        stage_module.LIMITS)


def test_copy_built_by_an_unknown_goal_fails(tmp_path):
    with pytest.raises(predict.PredictionError, match="no make goal layouts"):
        predict.build_copy(tmp_path, lookup.ROOT, predict.ROOT / ".venv", tmp_path / "copy.log", "layouts")


def test_design_goal_evaluates_the_copys_committed_file_written_again(tmp_path):
    fault, goal = predict.FAULTS["half_input_pair"]
    assert goal == "design"
    found = predict.predict("half_input_pair", predict.ROOT / fault, tmp_path, lookup.ROOT, predict.ROOT / ".venv",
                            stage_module.LIMITS, goal)
    written = json.loads((tmp_path / "half_input_pair" / sizing.DESIGN_FILE).read_text())
    committed = json.loads((predict.ROOT / sizing.DESIGN_FILE).read_text())
    assert written["devices"]["in"]["w_um"] == pytest.approx(committed["devices"]["in"]["w_um"] / 2)
    landed = sizing.evaluate_file(predict.ROOT / sizing.DESIGN_FILE)
    assert found["figures"]["tt"]["gain_db"] < landed["figures"]["tt"]["gain_db"] - 1


def test_evaluation_of_a_design_file_matches_the_sizing(tmp_path, tables):
    design = sizing.start_design()
    found = sizing.evaluate(STAGE, design, tables, CORNERS)
    path = tmp_path / "mdac15.json"
    path.write_text(json.dumps(sizing.document(STAGE, LIMITS, CORNERS, found, {}, tables)))
    evaluated = sizing.evaluate_file(path)
    for corner, figures in found.figures.items():
        assert evaluated["figures"][corner]["gain_db"] == pytest.approx(figures["gain_db"], rel=1e-4)
        assert evaluated["figures"][corner]["settle_ns"] == pytest.approx(figures["settle_ns"], rel=1e-3)
    halved = json.loads(path.read_text())
    halved["devices"]["in"]["w_um"] /= 2
    path.write_text(json.dumps(halved))
    assert sizing.evaluate_file(path)["figures"]["tt"]["gain_db"] < evaluated["figures"]["tt"]["gain_db"]


def test_design_file_with_bad_sizes_refused(tmp_path, tables):
    found = sizing.evaluate(STAGE, sizing.start_design(), tables, CORNERS)
    good = sizing.document(STAGE, LIMITS, CORNERS, found, {}, tables)
    path = tmp_path / "mdac15.json"
    for change, message in ((lambda d: d["capacitors"].update(units=51), "up to 50"),
                            (lambda d: d["devices"]["in"].update(w_um=-1.0), "positive"),
                            (lambda d: d["devices"].pop("tail"), "tail"),
                            (lambda d: d.pop("switches_um"), "lacks switches_um")):
        broken = json.loads(json.dumps(good))
        change(broken)
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError, match=message):
            sizing.read_design(path)
