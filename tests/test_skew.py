# ---------------------------------------------------------------------------
# test_skew.py  Plate enable skew measurement on synthetic runs
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from anistage.measure import skew
from anistage.measure.waveform import MeasureError
from anistage.schematic import benches, circuits

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VDD   = 3.3
STEP  = 20e-12      # s, between synthetic rows
SLOPE = 0.2e-9      # s, of every synthetic edge
TT    = skew.Corner("tt", "tt", 27.0, VDD)


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def ramp(time, start, rising):
    """A linear edge through VDD/2 at start + SLOPE/2."""
    fraction = min(1.0, max(0.0, (time - start) / SLOPE))
    return VDD * (fraction if rising else 1.0 - fraction)


def level(time, rise, fall):
    """High from an edge at rise to one at fall, either of which may be None."""
    if rise is None or time < rise:
        return 0.0
    return ramp(time, rise, True) if fall is None or time < fall else ramp(time, fall, False)


def run(delays, state=(0, "up")):
    """Times and vectors of one state: delays maps an enable to its (rise, fall) delays in s from phi2 at 50 %."""
    edge = benches.EDGE
    phi2_rise, phi2_fall = skew.RISE + edge / 2, skew.FALL + edge / 2
    count = int(skew.STOP / STEP) + 1
    times = [index * STEP for index in range(count)]
    name = skew.state_name(*state)
    vectors = {"v(phi2)": [VDD * min(1.0, max(0.0, (time - skew.RISE) / edge)) if time < skew.FALL
                           else VDD * (1.0 - min(1.0, (time - skew.FALL) / edge)) for time in times]}
    for enable in skew.PLATES:
        rise, fall = delays.get(enable, (None, None))
        rise = None if rise is None else phi2_rise + rise - SLOPE / 2
        fall = None if fall is None else phi2_fall + fall - SLOPE / 2
        vectors[f"v({name}_{enable})"] = [level(time, rise, fall) for time in times]
    return times, vectors


def edges(delays, state=(0, "up")):
    times, vectors = run(delays, state)
    return skew.measure(times, vectors, VDD, states=[state])


# ---------------------------------------------------------------------------
# Expected enables
# ---------------------------------------------------------------------------

GATE_LOGIC = {"inv": lambda a: not a, "nand2": lambda a, b: not (a and b), "nand3": lambda a, b, c: not (a and b and c),
              "nor2": lambda a, b: not (a or b)}


def evaluate(phi2, swap, dp, dm):
    """The enables of the ctrl schematic at fixed inputs, gate by gate in its own order."""
    nets = {"phi2": phi2, "swap": swap, "dp": dp, "dm": dm}
    pending = list(circuits.ctrl().instances)
    while pending:
        for instance in pending:
            symbol = instance.symbol.removesuffix(".sym")
            inputs = [instance.pins[pin] for pin in "abc" if pin in instance.pins]
            if all(net in nets for net in inputs):
                nets[instance.pins["y"]] = GATE_LOGIC[symbol](*(nets[net] for net in inputs))
                pending.remove(instance)
                break
        else:
            raise AssertionError("the ctrl schematic holds a loop")
    return nets


@pytest.mark.parametrize("swap, digit", skew.STATES)
def test_expected_enables_are_the_schematics(swap, digit):
    dp, dm = skew.DIGITS[digit]
    high = evaluate(True, bool(swap), bool(dp), bool(dm))
    low = evaluate(False, bool(swap), bool(dp), bool(dm))
    switching = {name for name in skew.PLATES if high[name] != low[name]}
    assert switching == skew.expected(swap, digit)
    assert len(switching) == 2


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------

def test_spread_just_past_limit_fails():
    found = edges({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.1002e-9, 1.0999e-9)})
    rise, fall = found
    assert 100 * rise.spread == pytest.approx(10.02, abs=0.01)
    assert not rise.passed()
    assert fall.passed()
    lines, passed = skew.figures("tt", found)
    assert not passed
    assert "tt.swap0_up.rise.spread_pct = 10.02" in "\n".join(lines)


@pytest.mark.parametrize("slower", ["f_out", "s_up"])
@pytest.mark.parametrize("delay, passed", [(1.1e-9, True), (1.1000001e-9, False)], ids=["at", "past"])
def test_spread_at_the_limit_passes_and_just_past_fails(slower, delay, passed):
    # delays of exactly 1.0 and 1.1 ns read back as a spread of 10.000000000000066 %
    delays = {"f_out": (1.0e-9, 1.0e-9), "s_up": (1.0e-9, 1.0e-9)} | {slower: (delay, delay)}
    rise, fall = edges(delays)
    assert 100 * rise.spread > skew.LIMIT_PCT
    assert 100 * rise.spread == pytest.approx(10.0 if passed else 10.00001, abs=1e-9)
    assert rise.passed() == fall.passed() == passed
    lines, everything = skew.figures("tt", [rise, fall])
    assert everything == passed
    assert "tt.swap0_up.rise.spread_pct = 10.000" in lines


@pytest.mark.parametrize("first, second", [(1.0e-9, 1.3e-9), (1.3e-9, 1.0e-9)])
def test_spread_takes_slowest_over_fastest_in_either_order(first, second):
    rise, _ = edges({"f_out": (first, 1.0e-9), "s_up": (second, 1.0e-9)})
    assert rise.delays["f_out"] == pytest.approx(first, abs=1e-12)
    assert rise.delays["s_up"] == pytest.approx(second, abs=1e-12)
    assert rise.spread == pytest.approx(0.3, abs=1e-3)
    assert not rise.passed()


@pytest.mark.parametrize("rise, fall", [(1.2e-9, 1.0e-9), (1.0e-9, 1.2e-9)])
def test_worst_edge_named_in_either_order(rise, fall):
    found = edges({"f_out": (1.0e-9, 1.0e-9), "s_up": (rise, fall)})
    lines, passed = skew.figures("tt", found)
    worst = "rise" if rise > fall else "fall"
    assert lines[-1] == f"tt.spread_pct = 20.000  (swap0_up, phi2 {worst})"
    assert not passed


def test_equal_delays_pass():
    lines, passed = skew.figures("tt", edges({"f_out": (1.0e-9, 1.1e-9), "s_up": (1.05e-9, 1.1e-9)}))
    assert passed
    assert lines[-1].startswith("tt.spread_pct = 5.000")


def test_enable_that_does_not_switch_fails():
    found = edges({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.0e-9, None)})
    assert found[1].missing == ("s_up",)
    lines, passed = skew.figures("tt", found)
    assert not passed
    assert "tt.swap0_up.fall.spread_pct = failed, s_up did not switch" in lines


def test_enable_that_switches_unexpectedly_fails():
    found = edges({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.0e-9, 1.0e-9), "f_up": (1.0e-9, 1.0e-9)})
    assert [edge.extra for edge in found] == [("f_up",), ("f_up",)]
    _, passed = skew.figures("tt", found)
    assert not passed


@pytest.mark.parametrize("stays, failed", [
    (lambda time: VDD, ("rise", "fall")),
    (lambda time: 0.5 * VDD + 1e-3, ("rise", "fall")),
    (lambda time: 0.5 * VDD - 1e-3, ()),
    (lambda time: VDD if time < skew.RISE - 1e-9 else 0.0, ("rise",)),
    (lambda time: VDD if time > skew.FALL + 10e-9 else 0.0, ("fall",)),
], ids=["vddd", "just-above-half", "just-below-half", "high-before-phi2", "high-after-phi2"])
def test_enable_that_should_stay_low_and_is_high_fails(stays, failed):
    times, vectors = run({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.0e-9, 1.0e-9)})
    vectors["v(swap0_up_f_up)"] = [stays(time) for time in times]
    found = skew.measure(times, vectors, VDD, states=[(0, "up")])
    assert [edge.high for edge in found] == [("f_up",) if edge.edge in failed else () for edge in found]
    assert all(edge.extra == () for edge in found)
    lines, passed = skew.figures("tt", found)
    assert passed == (not failed)
    for edge in failed:
        assert f"tt.swap0_up.{edge}.spread_pct = failed, f_up should stay low and is high" in lines


def test_missing_vector_refused():
    times, vectors = run({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.0e-9, 1.0e-9)})
    del vectors["v(swap0_up_s_dn)"]
    with pytest.raises(MeasureError, match=r"no v\(swap0_up_s_dn\)"):
        skew.measure(times, vectors, VDD, states=[(0, "up")])


def test_short_run_refused():
    times, vectors = run({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.0e-9, 1.0e-9)})
    cut = len([time for time in times if time < skew.FALL])
    with pytest.raises(MeasureError, match="not the whole of phi2"):
        skew.measure(times[:cut], {key: values[:cut] for key, values in vectors.items()}, VDD, states=[(0, "up")])


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def test_waveform_read_back(tmp_path):
    times, vectors = run({"f_out": (1.0e-9, 1.0e-9), "s_up": (1.05e-9, 1.0e-9)})
    header = ["time", *vectors]
    rows = [" ".join(f"{value:.15e}" for value in (time, *(vectors[key][index] for key in vectors)))
            for index, time in enumerate(times)]
    path = tmp_path / "skew.txt"
    path.write_text("\n".join([" ".join(header), *rows]) + "\n")
    read_times, read_vectors = skew.read_waveform(path)
    rise, _ = skew.measure(read_times, read_vectors, VDD, states=[(0, "up")])
    assert 100 * rise.spread == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("skew_garbled.txt", "line 3 can't be read as numbers"),
    ("skew_short_row.txt", "line 3 holds 2 values, not 3"),
    ("skew_headless.txt", "line 1 is not a header"),
])
def test_garbled_waveform_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        skew.read_waveform(CASES / case)


def test_missing_waveform_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        skew.read_waveform(tmp_path / "skew.txt")


# ---------------------------------------------------------------------------
# Deck and ngspice
# ---------------------------------------------------------------------------

def test_deck_loads_and_corner(tmp_path):
    corner = skew.Corner("ss_cold", "ss", -40.0, 3.3)
    text = skew.deck(corner, CASES / "skew_ports.spice", CASES / "skew_ports.spice", tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert f".lib {tmp_path / skew.LIBRARY} ss" in lines
    assert ".temp -40" in lines and ".param vdd=3.3" in lines and "set num_threads=1" in lines
    assert f"Vphi2 phi2 0 {benches.clock(*benches.CLOCKS['phi2'])}" in lines
    loads = [line for line in lines if line.endswith(" tgplate")]
    assert len(loads) == len(skew.STATES) * (2 * len(skew.PLATES) + 1)
    assert "Xswap1_dn phi2 swap1_dn_swap swap1_dn_dp swap1_dn_dm " + " ".join(
        f"swap1_dn_{name}" for name in skew.LOADS) + " vddd 0 ctrl" in lines
    assert "Vswap1_dn_dm swap1_dn_dm 0 dc {vdd}" in lines and "Vswap1_dn_dp swap1_dn_dp 0 dc 0" in lines


def test_deck_refuses_other_ports(tmp_path):
    with pytest.raises(MeasureError, match="the ports of ctrl"):
        skew.deck(TT, CASES / "skew_ports_short.spice", CASES / "skew_ports.spice", tmp_path)
    with pytest.raises(MeasureError, match="no subcircuit tgplate"):
        skew.deck(TT, CASES / "skew_ports.spice", CASES / "skew_ports_short.spice", tmp_path)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice stopped with status 1"):
        skew.simulate((CASES / "skew_broken.spice").read_text(), tmp_path)
    assert "Could not find include file /nonexistent/nokit/models.spice" in (tmp_path / "ngspice.log").read_text()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="ngspice is not on PATH"):
        skew.simulate((CASES / "skew_broken.spice").read_text(), tmp_path)


def test_missing_netlist_fails(tmp_path, capsys):
    status = skew.main(["--netlist", str(tmp_path / "ctrl.spice"), "--out", str(tmp_path)])
    assert status == skew.ERROR
    assert "no such netlist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    status = skew.main(["--netlist", str(CASES / "skew_ports.spice"), "--load", str(CASES / "skew_ports.spice"),
                        "--limits", str(ROOT / "signoff/mdac15.limits.toml"), "--corner", "nocorner", "--out", str(tmp_path)])
    assert status == skew.ERROR
    assert "no corner nocorner" in capsys.readouterr().err
