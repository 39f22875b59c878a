# ---------------------------------------------------------------------------
# test_schematic.py  Generated schematics, netlists and benches
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from anistage import cells
from anistage.budget import bias
from anistage.layout import tech
from anistage.schematic import benches, circuits, generate
LIBRARY = "libs.tech/combined/sky130.lib.spice"
COX     = 3.9 * 8.854e-12 / 11.75e-9 * 1e-12   # F/um2, toxe = 11.75 nm of the kit's pfet_g5v0d10v5
OVERLAP = 0.194e-15                           # F/um, the kit's cgso and cgdo of pfet_g5v0d10v5


# ---------------------------------------------------------------------------
# A sized design of the start point, and its schematics
# ---------------------------------------------------------------------------

CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def design():
    """The sized design of the `make sizing` run of 2026-12-20, copied into the test cases and written again
    with `sizing --rewrite` on 2026-12-21 for the four-finger vbn reference."""
    path = CASES / "mdac15.json"
    return path, json.loads(path.read_text())


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    path, _ = design
    folder = tmp_path_factory.mktemp("generated")
    assert generate.main(["--design", str(path), "--out", str(folder / "xschem"), "--netlist", str(folder / "netlist"),
                          "--benches", str(folder / "bench")]) == 0
    return folder


def devices(text):
    """{instance: (W, L, m)} of the transistors in a netlist."""
    found = {}
    for name, length, width, mult in re.findall(r"(?m)^(X\S+) .*?L=(\S+) W=(\S+) .*?\bm=(\d+)", text.replace("\n+", " ")):
        found[name] = (float(length), float(width), int(mult))
    return found


def run_ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return result


def values(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def header(process="tt", temp=27):
    return (f"* deck\n.lib {tech.kit_file('sky130A', LIBRARY)} {process}\n.temp {temp}\n.param vdd=3.3\n"
            ".option reltol=1e-4\n")


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_fdota_netlist_has_the_sized_devices(built, design):
    _, result = design
    text = (built / "netlist" / "fdota.spice").read_text()
    assert text.splitlines()[1].split()[1:] == ["fdota", *(name for name, _ in circuits.FDOTA_PORTS)]
    found = devices(text)
    for name, group in (("XMINp", "in"), ("XMTAIL", "tail"), ("XMPSn", "psrc"), ("XMNKp", "ncas")):
        length, width, mult = found[name]
        assert length == pytest.approx(result["devices"][group]["l_um"], abs=1e-3)
        assert width * mult == pytest.approx(result["devices"][group]["w_um"], rel=0.01)
        assert mult == result["devices"][group]["fingers"]


def test_bias_slices_share_the_main_fingers(design):
    _, result = design
    devices_, plan = result["devices"], result["bias"]["devices"]
    for name, group in (("ref_nsrc", "nsrc"), ("feed_tail", "tail"), ("feed_psrc", "psrc")):
        assert plan[name]["finger_w_um"] == pytest.approx(devices_[group]["w_um"] / devices_[group]["fingers"], abs=0.01)
    # r nfet source fingers are fed as r fingers of a half: r·tail/(2n) and r·psrc/n fingers
    n, r = devices_["nsrc"]["fingers"], plan["ref_nsrc"]["fingers"]
    assert r == min(bias.REPLICA, n) > 1
    assert plan["feed_tail"]["fingers"] * 2 * n == r * devices_["tail"]["fingers"]
    assert plan["feed_psrc"]["fingers"] * n == r * devices_["psrc"]["fingers"]


def test_caparray_draws_one_instance_a_unit(built, design):
    _, result = design
    text = (built / "netlist" / "caparray.spice").read_text()
    units = int(result["capacitors"]["units"])
    found = re.findall(r"(?m)^XC\w+ (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1$", text)
    for pair in (("topp", "csp"), ("topp", "cfp"), ("topn", "csn"), ("topn", "cfn")):
        assert found.count(pair) == units
    array = cells.mim_array(units)
    assert found.count(("vss", "vss")) == array.dummies == array.rows * array.columns - 4 * units
    assert len(re.findall(r"(?m)^XC\w+ ", text)) == len(found)


CTRL_CASES = [(phi2, swap, dp, dm) for phi2 in (0, 1) for swap in (0, 1) for dp in (0, 1) for dm in (0, 1)]


def expected_enables(phi2, swap, dp, dm):
    up, down = dp and not dm, dm and not dp
    zero = not (up or down)
    dac_s, dac_f = phi2 and not swap, phi2 and swap
    return {"s_out": phi2 and swap, "f_out": phi2 and not swap,
            "s_up": dac_s and up, "s_dn": dac_s and down, "s_zero": dac_s and zero,
            "f_up": dac_f and up, "f_dn": dac_f and down, "f_zero": dac_f and zero, "short": not phi2}


def test_ctrl_decodes_every_input_and_both_digits_high_as_zero(built, tmp_path):
    body = (built / "netlist" / "ctrl.spice").read_text()
    deck = [header(), body, "Vdd vddd 0 3.3"]
    deck += [f"V{name} {name} 0 0" for name in ("phi2", "swap", "dp", "dm")]
    deck += [f"xctrl phi2 swap dp dm {' '.join(circuits.ENABLES)} vddd 0 ctrl", ".control", "set num_threads=1"]
    for index, case in enumerate(CTRL_CASES):
        deck += [f"alter v{name} dc={3.3 * value}" for name, value in zip(("phi2", "swap", "dp", "dm"), case)]
        deck += ["op", *(f"let e{index}_{name} = v({name})" for name in circuits.ENABLES),
                 *(f"print e{index}_{name}" for name in circuits.ENABLES)]
    deck += [".endc", ".end"]
    result = run_ngspice(tmp_path, "\n".join(deck))
    found = {name.lower(): value for name, value in values(result.stdout).items()}
    assert result.returncode == 0 and found, result.stdout[-2000:]
    for index, case in enumerate(CTRL_CASES):
        for name, high in expected_enables(*case).items():
            level = found[f"e{index}_{name}"]
            assert (level > 3.0) if high else (level < 0.3), (case, name, level)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_or_garbled_design_stops(tmp_path, capsys):
    assert generate.main(["--design", str(tmp_path / "absent.json"), "--out", str(tmp_path / "out")]) == 1
    assert "no design file" in capsys.readouterr().err
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    assert generate.main(["--design", str(garbled), "--out", str(tmp_path / "out")]) == 1
    assert "not a sizing result" in capsys.readouterr().err


def test_unit_count_above_fifty_stops(design, tmp_path, capsys):
    _, result = design
    broken = json.loads(json.dumps(result))
    broken["capacitors"]["units"] = 51
    path = tmp_path / "mdac15.json"
    path.write_text(json.dumps(broken))
    assert generate.main(["--design", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "up to 50" in capsys.readouterr().err


def test_missing_xschem_stops(design, tmp_path, monkeypatch, capsys):
    path, _ = design
    monkeypatch.setenv("PATH", str(tmp_path))
    assert generate.main(["--design", str(path), "--out", str(tmp_path / "out"), "--netlist", str(tmp_path / "n")]) == 1
    assert "xschem is not on PATH" in capsys.readouterr().err


def test_missing_symbol_library_stops(design, tmp_path, monkeypatch, capsys):
    path, _ = design
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert generate.main(["--design", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "no symbol sky130_fd_pr/" in capsys.readouterr().err


def test_failed_common_mode_check_stops_the_bench(tmp_path):
    deck = [header(), "Vout cmout 0 1.7", "Vlevel x 0 1", "R1 x 0 1k", ".control", "set num_threads=1",
            "tran 1n 10n", *benches.common_mode_check((2e-9, 8e-9), "ota_ma"), "print 1", ".endc", ".end"]
    result = run_ngspice(tmp_path, "\n".join(deck))
    assert result.returncode != 0
    assert "ota_ma = failed" in result.stdout


def test_floating_control_node_stops_the_loop_bench(built, tmp_path):
    body = (built / "bench" / "loop.spice").read_text()
    floating = re.sub(r"(?m)^Rsrv .*$", "", body)
    assert floating != body
    result = run_ngspice(tmp_path, header() + floating)
    assert result.returncode != 0
    assert "operating point failed" in result.stdout


def test_common_mode_check_passes_just_inside(tmp_path):
    deck = [header(), "Vout cmout 0 1.6595", "Vlevel x 0 1", "R1 x 0 1k", ".control", "set num_threads=1",
            "tran 1n 10n", *benches.common_mode_check((2e-9, 8e-9), "ota_ma"), "echo done", ".endc", ".end"]
    result = run_ngspice(tmp_path, "\n".join(deck))
    assert result.returncode == 0 and "done" in result.stdout and "failed" not in result.stdout


@pytest.mark.parametrize("next_samples", [0, 1])
def test_phi1_probe_moves_every_clock_to_its_phi1_level(next_samples):
    # the alter lines must set each clock source to its level at hold = 0, which alterparam and reset set before
    lines = benches.phi1_clocks()
    assert len(lines) == 2 * len(benches.LOOP_LEVELS)
    for (let, alter), (name, level) in zip(zip(lines[::2], lines[1::2]), benches.LOOP_LEVELS.items()):
        expression = re.fullmatch(r"let level = (.+)", let).group(1)
        found = eval(expression, {"vdd_level": 3.3, "next_level": next_samples})
        wanted = 3.3 * eval(level, {"hold": 0, "next_samples": next_samples})
        assert found == pytest.approx(wanted)
        assert alter == f"alter @v{name}[dc] = $&level"
    code = benches.loop_code(json.loads((CASES / "mdac15.json").read_text()))
    assert "reset" not in code.split() and "alterparam" not in code


# ---------------------------------------------------------------------------
# Return ratio by two injections, against a two-port of known parts
# ---------------------------------------------------------------------------

def test_return_ratio_of_a_known_two_port(tmp_path):
    # OTA side: v_a = Za i_a + H v_b, load side: v_b = Zb i_b + K v_a, with Za = 1k, Zb = 2k, H = -10, K = 0.1:
    #   T = -(H Zb + K Za)/(Za + Zb) = -(-20k + 100)/3k = 6.633
    circuit = ["Ea ea 0 b 0 -10", "Ra ea a 1k", "Eb eb 0 a 0 0.1", "Rb eb b 2k",
               "Vp b a dc 0 ac 0", "Ip 0 b dc 0 ac 0"]
    code = benches.RETURN_RATIO.format(va1="ac1.v(a)", vb1="ac1.v(b)", i1="ac1.i(vp)", vb2="ac2.v(b)",
                                       i2="ac2.i(vp)", name="t")
    code = code.split("let t_db")[0]
    deck = [header(), *circuit, ".control", "set num_threads=1", "alter @vp[acmag]=1", "ac lin 1 1e3 1e3",
            "alter @vp[acmag]=0", "alter @ip[acmag]=1", "ac lin 1 1e3 1e3", code, "let tr = real(t)", "print tr",
            ".endc", ".end"]
    result = run_ngspice(tmp_path, "\n".join(deck))
    assert values(result.stdout)["tr"] == pytest.approx(6.633, rel=1e-3)


# ---------------------------------------------------------------------------
# Feedback factor and sampled noise: hand calculation, budget and bench
# ---------------------------------------------------------------------------

def hand_figures(result):
    """β and the sampled kT/C at 27 C, from the drawn sizes and textbook capacitances.

    Cp is the input pair's gate in saturation (2/3 Cox W L plus the overlap to the source), its
    gate-drain overlap times one plus the folding node's gain gm_in/gm_cascode (from the gm/ID of
    both at their currents), the open summing-node switch (1 fF/um for both devices), and 20 fF of
    wiring.
    """
    devices_ = result["devices"]
    unit = 2e-15 * (6 + 0.15) ** 2
    cs = cf = result["capacitors"]["units"] * unit
    pair = devices_["in"]
    gm_in = pair["gm_id_tt"] * pair["id_ua"] * 1e-6
    gm_cascode = devices_["ncas"]["gm_id_tt"] * devices_["ncas"]["id_ua"] * 1e-6 * 1.2   # gmb adds about a fifth
    overlap = OVERLAP * pair["w_um"]
    cp = 2 / 3 * COX * pair["w_um"] * pair["l_um"] + overlap + overlap * (1 + gm_in / gm_cascode) \
        + 1e-15 * result["switches_um"]["top"] + 20e-15
    beta = cf / (cs + cf + cp)
    sampled = 2 * 1.380649e-23 * 300.15 * (cs + cf + cp) / (cs + cf) ** 2
    return beta, math.sqrt(sampled) * 1e6


def test_feedback_and_sampled_noise_of_the_sized_design_by_hand(design):
    _, result = design
    beta, sampled = hand_figures(result)
    tt = result["figures"]["tt"]
    assert tt["beta"] == pytest.approx(beta, rel=0.10)
    assert tt["sampled_uv"] == pytest.approx(sampled, rel=0.10)


def bench_values(built, name, folder, extra=""):
    folder.mkdir()
    body = (built / "bench" / f"{name}.spice").read_text()
    result = run_ngspice(folder, header() + body.replace(".control", extra + ".control", 1))
    assert result.returncode == 0, result.stdout[-3000:]
    return {key.lower(): value for key, value in values(result.stdout).items()}


def test_feedback_and_sampled_noise_of_the_sized_design_against_the_benches(built, design, tmp_path):
    _, result = design
    tt = result["figures"]["tt"]
    loop = bench_values(built, "loop", tmp_path / "loop")
    noise = bench_values(built, "noise", tmp_path / "noise", ".param static=0\n")
    assert loop["beta"] == pytest.approx(tt["beta"], rel=0.10)
    assert noise["sampled_uvrms"] == pytest.approx(tt["sampled_uv"], rel=0.10)
    assert not any(name.startswith("density_") for name in noise)
    # the noise deck holds the loop bench's next stage and probe, so its loop is the loop bench's
    assert noise["loop_ugf_mhz"] == pytest.approx(loop["ugf_mhz"], rel=1e-4)
    assert noise["loop_pm_deg"] == pytest.approx(loop["phase_margin_deg"], abs=0.01)
    # every device of the stage lies in one group, and the groups make up the hold-phase figure
    groups = [noise[f"hold_{name}_uv2"] for name, _ in benches.NOISE_GROUPS] + [noise["hold_rest_uv2"]]
    assert all(value > 0 for value in groups)
    assert sum(groups) == pytest.approx(noise["hold_uvrms"] ** 2, rel=1e-6)
    assert abs(noise["unlisted_uv2"]) < 1e-6 * sum(groups)
    assert noise["load_uvrms"] > 0
    # the same groups at the OTA's pins make up the pins' figure, and the next stage's sampling pole filters
    # every group, so each holds less at the held voltage than at the pins
    pins = [noise[f"pins_{name}_uv2"] for name, _ in benches.NOISE_GROUPS] + [noise["pins_rest_uv2"]]
    assert sum(pins) == pytest.approx(noise["pins_uvrms"] ** 2, rel=1e-6)
    assert all(0 < held < at_pins for held, at_pins in zip(groups, pins))
    assert noise["input_uvrms"] == pytest.approx(math.hypot(noise["sampled_uvrms"], noise["hold_uvrms"]), rel=1e-4)
    assert noise["input_pins_uvrms"] == pytest.approx(math.hypot(noise["sampled_uvrms"], noise["pins_uvrms"]),
                                                      rel=1e-4)


def held_transfer_by_hand(noise):
    """|H|² from the OTA's pins to the held voltage at benches.TRANSFER_AT, from the next stage at its operating
    point: the pins drive its plates of both capacitors, Cp = Cs + Cf, through half a plate switch's resistance,
    and the summing node is its top-plate switch in parallel with the summing node's own capacitance, c_total - Cp
    as phi1 reads it. H = 1/(1 + jωCp(R_plate/2 + R_top/(1 + jωR_top(c_total - Cp))))."""
    omega = 2 * math.pi * benches.TRANSFER_AT
    plates, summing = noise["c_plates_ff"] * 1e-15, (noise["c_total_ff"] - noise["c_plates_ff"]) * 1e-15
    top = noise["next_r_top_ohm"] / (1 + 1j * omega * noise["next_r_top_ohm"] * summing)
    return abs(1 / (1 + 1j * omega * plates * (noise["next_r_plate_ohm"] / 2 + top))) ** 2


def test_transfer_to_the_held_voltage_by_hand(built, tmp_path):
    # at the sized design of the test cases, |H|² at 300 MHz is 0.81 by .ac and 0.84 by the formula, a pole near
    # 630 MHz; twice the capacitance gives 0.59 by the formula, and no pole (the OTA's pins) 1, each more than 10 % off
    noise = bench_values(built, "noise", tmp_path / "noise", ".param static=0\n")
    assert noise["held_h2"] == pytest.approx(held_transfer_by_hand(noise), rel=0.10)
    assert 0.3 < noise["held_h2"] < 0.9
    doubled = dict(noise, c_plates_ff=2 * noise["c_plates_ff"], c_total_ff=noise["c_total_ff"] + noise["c_plates_ff"])
    assert held_transfer_by_hand(doubled) < 0.9 * noise["held_h2"]


def test_every_random_source_of_the_static_case_joins_nets_that_exist(built):
    # a net reached as xota.NAME must be one of fdota's own nets, not a port, which ngspice would make a new,
    # floating node; every other net must be one of the bench's
    bench = (built / "bench" / "noise.spice").read_text()
    fdota = (built / "netlist" / "fdota.spice").read_text()
    body = re.search(r"(?ms)^\.subckt fdota (.*?)$(.*?)^\.ends", fdota)
    ports, inner = body[1].split(), set(re.findall(r"(?m)^X\S+ (\S+) \S+ (\S+)", body[2]))
    inner = {net for pair in inner for net in pair} - set(ports)
    top = re.split(r"(?m)^\.subckt", bench, maxsplit=1)[0]
    nets = set()
    for line in top.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            nets.update(words[1:-1])
        elif words and words[0][0].lower() in "virce":
            nets.update(words[1:3])
    sources = re.findall(r"(?m)^(Gn\w+) (\S+) (\S+) rnd\w+ 0 1$", bench)
    assert len(sources) == 2 * len(benches.DEVICE_NETS)
    for name, *ends in sources:
        for net in ends:
            if net.startswith("xota."):
                assert net[5:] in inner, f"{name}: {net} is not a net inside fdota"
            else:
                assert net in nets | {"0"}, f"{name}: {net} is no net of the bench"


@pytest.mark.parametrize("path, group", [
    ("m.xota.xminp.msky130_fd_pr__pfet_g5v0d10v5", "in"), ("m.xota.xmncn.msky130_fd_pr__nfet_g5v0d10v5", "nsrc"),
    ("m.xota.xmnsp.msky130_fd_pr__nfet_g5v0d10v5", "nsrc"), ("m.xota.xmnkp.msky130_fd_pr__nfet_g5v0d10v5", "ncas"),
    ("m.xota.xmpkn.msky130_fd_pr__pfet_g5v0d10v5", "pcas"), ("m.xota.xmpsp.msky130_fd_pr__pfet_g5v0d10v5", "psrc"),
    ("m.xswfp.xout.xmn.msky130_fd_pr__nfet_g5v0d10v5", "switches"),
    ("m.xota.xmtail.msky130_fd_pr__pfet_g5v0d10v5", "rest"), ("m.xota.xmrns.msky130_fd_pr__nfet_g5v0d10v5", "rest"),
    ("m.xtopp.xmn.msky130_fd_pr__nfet_g5v0d10v5", "rest"), ("m.xshort.xmp.msky130_fd_pr__pfet_g5v0d10v5", "rest")])
def test_each_device_of_the_stage_falls_in_its_noise_group(path, group):
    assert benches.noise_group(path) == group


# ---------------------------------------------------------------------------
# Clock and input sequences of the transient benches
# ---------------------------------------------------------------------------

def waveform(text):
    """(times in ns, levels) of a generated pwl source, {vdd} read as 3.3 V."""
    tokens = re.fullmatch(r"pwl\((.*)\)", text).group(1).replace("{vdd}", "3.3").split()
    return [float(token[:-1]) for token in tokens[::2]], [float(token) for token in tokens[1::2]]


def level(points, time):
    times, levels = points
    for index in range(1, len(times)):
        if time <= times[index]:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return levels[-1]


def sequence_sources(sequence):
    return {instance.name: waveform(instance.params["value"]) for instance in sequence.sources()
            if instance.name.startswith("V")}


@pytest.mark.parametrize("which", ["settle", "residue"])
def test_clocks_never_overlap_and_the_next_stage_runs_in_antiphase(which):
    sequence = getattr(benches, f"{which}_sequence")()[0]
    sources = sequence_sources(sequence)
    _, stop = sequence.starts()
    for step in range(int(stop * 4)):
        time = step / 4
        high = {name: level(sources[name], time) > 0.3 for name in ("Vphi1", "Vphi1e", "Vphi2", "Vnphi1s", "Vnphi2s")}
        assert not (high["Vphi1"] and high["Vphi2"]) and not (high["Vnphi1s"] and high["Vnphi2s"]), time
        assert high["Vphi2"] == high["Vnphi1s"] and high["Vphi1"] == high["Vnphi2s"], time
        assert not high["Vphi1e"] or high["Vphi1"], time


def test_settle_cases_follow_the_opposite_full_scale_residue():
    sequence, samples, _ = benches.settle_sequence()
    starts, _ = sequence.starts()
    sources = sequence_sources(sequence)
    cases = sequence.cycles[benches.WARM_UP:]
    assert [(cycle["d"], cycle["swap"]) for cycle in cases] == [(1, 0), (-1, 0), (1, 1), (-1, 1)]
    for index, (cycle, sample) in enumerate(zip(cases, samples), start=benches.WARM_UP):
        before = sequence.cycles[index - 1]
        assert sequence.residue(cycle) == -sequence.residue(before) == pytest.approx(cycle["d"] * benches.STAGE.vref)
        rise = starts[index] + benches.PHI2_RISE
        assert sample["t_settle"] == pytest.approx((rise + 40) * 1e-9)
        assert sample["t_final"] == pytest.approx((rise + 1000) * 1e-9)
        assert level(sources["Vphi2"], sample["t_final"] * 1e9) > 3.2
        # the next stage holds the residue before, so its digit is that residue's during this phi2
        held = level(sources["Vndp"], rise + 1) - level(sources["Vndm"], rise + 1)
        assert held == pytest.approx(3.3 * benches.digit(sequence.residue(before)))


def read_instants(which):
    sequence, samples, _ = getattr(benches, f"{which}_sequence")()
    keys = ("t_settle", "t_final") if which == "settle" else ("t",)
    return sequence, [sample[key] * 1e9 for sample in samples for key in keys]


@pytest.mark.parametrize("which", ["settle", "residue"])
def test_every_read_lies_clear_of_every_edge_of_both_stages(which):
    sequence, times = read_instants(which)
    distance, _ = sequence.clearance(times)
    assert distance >= benches.CLEARANCE
    # the edges are those of every clock, input and digit source of both stages
    edges = sequence.edges()
    starts, _ = sequence.starts()
    for start, cycle in zip(starts, sequence.cycles):
        for time in (start + benches.PHI1E_FALL, start + benches.PHI1_FALL, start + benches.PHI2_RISE,
                     start + benches.PHI2_RISE + cycle["hold"] - 1, start + benches.PHI2_RISE + cycle["hold"]):
            assert any(abs(low - time) < 1e-9 for low, _ in edges), time


def long_phase(sequence):
    """The rise of phi2 in the first measured case, and the next stage's phi1e fall at its end, 1 us apart."""
    starts, _ = sequence.starts()
    rise = starts[benches.WARM_UP] + benches.PHI2_RISE
    return rise, rise + sequence.cycles[benches.WARM_UP]["hold"] - 1


@pytest.mark.parametrize("side", ["before", "after"])
@pytest.mark.parametrize("distance, refused", [(4.99, True), (5.01, False)])
def test_read_within_five_ns_of_an_edge_is_refused(side, distance, refused):
    sequence, _ = read_instants("settle")
    rise, fall = long_phase(sequence)
    time = fall - distance if side == "before" else rise + benches.EDGE * 1e9 + distance
    if refused:
        with pytest.raises(benches.SequenceError, match="from an edge"):
            sequence.check_reads([time])
    else:
        sequence.check_reads([time])


def test_nearest_read_is_found_in_either_order():
    sequence, _ = read_instants("settle")
    rise, _ = long_phase(sequence)
    near, far = rise + benches.EDGE * 1e9 + 3.0, rise + 500.0
    for times in ([near, far], [far, near]):
        distance, time = sequence.clearance(times)
        assert time == near and distance == pytest.approx(3.0)
    with pytest.raises(benches.SequenceError, match="no read"):
        sequence.clearance([])


def test_common_mode_reads_of_the_supply_and_startup_benches_lie_clear_of_every_edge():
    clocks = {**benches.CLOCKS, **benches.NEXT_CLOCKS}
    for stop in ((benches.WARM_UP + 2) * benches.PERIOD, benches.STARTUP):
        low, high = (value * 1e9 for value in benches.hold_read(stop))
        periods = range(round(stop / benches.PERIOD) + 1)
        edges = [(period * 100 + time, period * 100 + time + 0.5) for period in periods
                 for rise, fall in clocks.values() for time in (rise, fall)]
        assert min(max(start - high, low - end, 0.0) for start, end in edges) >= benches.CLEARANCE


def test_fine_steps_fill_each_settle_window_and_hold_every_read():
    sequence, samples, _ = benches.settle_sequence()
    times = [sample[key] * 1e9 for sample in samples for key in ("t_settle", "t_final")]
    coarse, fine = (waveform(instance.params["value"].split(" td=")[0])[0]
                    for instance in sequence.marks(times, benches.settle_windows(samples)))
    for low, high in benches.settle_windows(samples):
        within = lambda time: low - 1e-6 <= time <= high + 1e-6
        inside = sorted(set(time for time in coarse + fine if within(time)))
        assert inside[0] == pytest.approx(low) and inside[-1] == pytest.approx(high)
        assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(benches.WINDOW_STEP / 2)
        steps = [b - a for a, b in zip(coarse, coarse[1:]) if within(a) and within(b)]
        assert max(steps) == pytest.approx(benches.WINDOW_STEP) == min(steps)
    assert all(any(abs(time - corner) < 1e-6 for corner in coarse) for time in times)


def test_residue_sweep_reaches_past_the_range_in_both_swap_states():
    _, samples, _ = benches.residue_sequence()
    for sign in (1, -1):
        inputs = [sample["x"] for sample in samples if sample["n"] == sign]
        assert min(inputs) == pytest.approx(-1.25) and max(inputs) == pytest.approx(1.25)
        assert {sample["d"] for sample in samples if sample["n"] == sign} == {-1, 0, 1}
    assert [benches.digit(value) for value in (-0.26, -0.25, 0.25, 0.26)] == [-1, 0, 0, 1]
