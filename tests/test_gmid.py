# ---------------------------------------------------------------------------
# test_gmid.py  gm/ID tables, their look-ups and a direct simulation
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import scipy.io

from anistage.budget import ota, stage
from anistage.gmid import lookup, sweep
from anistage.layout import tech

GRID = sweep.Grid(lengths=(1.0, 2.0), vgs=sweep.Axis(0.0, 3.3, 0.1), vds=sweep.Axis(0.0, 3.3, 0.3),
                  vsb=(0.0, 0.5))
BIAS = {"l": 1.0, "vgs": 1.2, "vds": 1.8, "vsb": 0.5}
AC_FREQUENCY = 1e5  # Hz
SWITCH_LEVEL = 2.15  # V, where the transmission gate is weakest in its range
SWITCH_STEP = 1e-3   # V across the reference switches

REFERENCE = """\
* operating point of one nfet and one pfet for test_gmid
.lib {library} tt
.option temp=27
vgn gn 0 dc {vgs} ac 0
vdn dn 0 dc {vds}
vbn bn 0 dc {vbn}
vgp gp 0 dc {vgs_p} ac 0
vdp dp 0 dc {vds_p}
vbp bp 0 dc {vsb}
xn dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 w={width} l={l} nf=1 {geometry}
xp dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w={width} l={l} nf=1 {geometry}
vls ls 0 dc {level}
vld ld 0 dc {level_drain}
vrail rail 0 dc 3.3
xsn ld rail ls 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={switch_length} nf=1 {geometry}
xsp ld 0 ls rail sky130_fd_pr__pfet_g5v0d10v5 w={width} l={switch_length} nf=1 {geometry}
.control
set num_threads=1
op
print i(vdn) i(vdp) i(vld)
print @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]
print @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]
alter vgn ac=1
alter vgp ac=1
ac lin 1 {frequency} {frequency}
print imag(i(vgn)) imag(i(vgp))
alter vgn ac=0
alter vgp ac=0
alter vdn ac=1
alter vdp ac=1
ac lin 1 {frequency} {frequency}
print imag(i(vdn)) imag(i(vdp))
quit
.endc
.end
"""


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    summary = sweep.run_corner("tt", out, GRID)
    return out, summary


@pytest.fixture(scope="session")
def tables(built):
    out, _ = built
    return {device: lookup.load("tt", device, root=out) for device in sweep.DEVICES}


@pytest.fixture(scope="session")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    (folder / ".spiceinit").write_text(sweep.spinit())
    (folder / "reference.sp").write_text(REFERENCE.format(
        library=tech.kit_file(sweep.KIT, sweep.LIBRARY), width=sweep.WIDTH, l=BIAS["l"],
        vgs=BIAS["vgs"], vds=BIAS["vds"], vbn=-BIAS["vsb"], vgs_p=-BIAS["vgs"], vds_p=-BIAS["vds"],
        vsb=BIAS["vsb"], frequency=AC_FREQUENCY, level=SWITCH_LEVEL, level_drain=SWITCH_LEVEL + SWITCH_STEP,
        switch_length=sweep.SWITCH_LENGTH,
        geometry=f"ad={sweep.WIDTH * sweep.STRIP:g} as={sweep.WIDTH * sweep.STRIP:g} "
                 f"pd={2 * (sweep.WIDTH + sweep.STRIP):g} ps={2 * (sweep.WIDTH + sweep.STRIP):g}"))
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)\s*$", result.stdout, re.M):
        found.setdefault(name.lower(), []).append(float(value))
    found = {name: values[0] if len(values) == 1 else values for name, values in found.items()}
    expected = ("i(vdn)", "i(vdp)", "i(vld)", "imag(i(vgn))", "imag(i(vgp))",
                *(f"@m.x{kind}.msky130_fd_pr__{kind}fet_g5v0d10v5[{name}]" for kind in "np" for name in ("gm", "gds")))
    assert all(name in found for name in expected), result.stdout
    assert isinstance(found["imag(i(vdn))"], float), "the drain admittance was printed twice"
    omega = 2 * math.pi * AC_FREQUENCY
    return {
        "nfet_g5v0d10v5": {"id": -found["i(vdn)"],
                           "gm": found["@m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]"],
                           "gds": found["@m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds]"],
                           "cgg": -found["imag(i(vgn))"] / omega,
                           "cdd": -found["imag(i(vdn))"] / omega},
        "pfet_g5v0d10v5": {"id": found["i(vdp)"],
                           "gm": found["@m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]"],
                           "gds": found["@m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]"],
                           "cgg": -found["imag(i(vgp))"] / omega,
                           "cdd": -found["imag(i(vdp))"] / omega},
        "switch": {"conductance": -found["i(vld)"] / SWITCH_STEP},
    }


def stored(table, name, l, vgs, vds, vsb, t=0):
    data = table.data
    index = [int(np.argmin(np.abs(data[axis] - value))) for axis, value in
             (("L", l), ("VGS", vgs), ("VDS", vds), ("VSB", vsb))]
    for axis, position, value in zip(lookup.AXES, index, (l, vgs, vds, vsb)):
        assert abs(data[axis][position] - value) < 1e-9, f"{axis} = {value} is not a grid point"
    return float(data[name][t][tuple(index)])


# ---------------------------------------------------------------------------
# Table against a direct simulation
# ---------------------------------------------------------------------------

def test_corner_summary(built):
    _, summary = built
    assert summary.points == 2 * len(GRID.lengths) * GRID.vgs.count * GRID.vds.count * len(GRID.vsb)
    assert summary.noise == summary.points


@pytest.mark.parametrize("device", sweep.DEVICES)
@pytest.mark.parametrize("name", ["id", "gm", "gds"])
def test_table_matches_operating_point(tables, reference, device, name):
    table = tables[device]
    value = table.value(name, **BIAS) * table.width
    assert reference[device][name] > 0
    assert value == pytest.approx(reference[device][name], rel=0.01)


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_gate_capacitance_matches_ac(tables, reference, device):
    table = tables[device]
    value = table.value("cgg", **BIAS) * table.width
    assert value == pytest.approx(reference[device]["cgg"], rel=0.01)
    parts = sum(table.value(name, **BIAS) for name in ("cgs", "cgd", "cgb"))
    assert parts * table.width == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("device", sweep.DEVICES)
def test_drain_capacitance_matches_ac(tables, reference, device):
    table = tables[device]
    assert table.value("cdd", **BIAS) * table.width == pytest.approx(reference[device]["cdd"], rel=0.01)


def test_switch_conductance_matches_direct_current(built, reference):
    out, _ = built
    table = lookup.load_switch("tt", root=out)
    assert table.length == sweep.SWITCH_LENGTH
    value = table.conductance(27.0, SWITCH_LEVEL) * sweep.WIDTH
    assert reference["switch"]["conductance"] > 0
    assert value == pytest.approx(reference["switch"]["conductance"], rel=0.01)


def test_weakest_switch_level_is_picked_in_both_orders(built):
    out, _ = built
    table = lookup.load_switch("tt", root=out)
    levels = [level for level in table.data["LEVEL"] if 1.15 - 1e-9 <= level <= 2.15 + 1e-9]
    weakest = min(levels, key=lambda level: table.conductance(27.0, level))
    assert table.worst_conductance(27.0, 1.15, 2.15) == table.worst_conductance(27.0, 2.15, 1.15)
    assert table.worst_conductance(27.0, 1.15, 2.15)[1] == pytest.approx(weakest)
    assert table.conductance(27.0, 1.15) != table.conductance(27.0, 2.15)


def test_switch_table_refuses_what_it_lacks(built, tmp_path):
    out, _ = built
    table = lookup.load_switch("tt", root=out)
    with pytest.raises(lookup.TableError, match="not 125 C"):
        table.conductance(125.0, 1.0)
    with pytest.raises(lookup.TableError, match="outside the swept range"):
        table.conductance(27.0, 3.4)
    with pytest.raises(lookup.TableError, match="make tables"):
        lookup.load_switch("tt", root=tmp_path)


def test_starter_kit_file(built, tables):
    out, _ = built
    table = tables["nfet_g5v0d10v5"]
    struct = scipy.io.loadmat(out / "tt_nfet_g5v0d10v5_27C.mat", squeeze_me=True)["nch"]
    shape = (len(GRID.lengths), GRID.vgs.count, GRID.vds.count, len(GRID.vsb))
    assert struct["ID"].item().shape == shape
    assert np.allclose(struct["ID"].item(), table.data["id"][0] * sweep.WIDTH, rtol=1e-12, atol=0)
    assert np.allclose(struct["VGS"].item(), GRID.vgs.values())
    assert struct["TEMP"].item() == pytest.approx(300.15)
    assert struct["W"].item() == sweep.WIDTH


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["id", "gm", "gds", "cgg", "vth", "sth", "sfl"])
def test_grid_point_returns_stored_value(tables, name):
    table = tables["pfet_g5v0d10v5"]
    expected = table.data[name][0, 1, 14, 7, 1]
    found = table.value(name, l=2.0, vgs=1.4, vds=2.1, vsb=0.5)
    assert expected != 0
    assert abs(found - expected) <= 1e-9 * abs(expected)


@pytest.mark.parametrize("name, low, high, direction", [
    ("id", {"vgs": 1.2}, {"vgs": 1.3}, "rising"),
    ("gm", {"vgs": 2.0, "vds": 0.3}, {"vgs": 2.1, "vds": 0.3}, "falling"),
    ("id", {"vds": 1.8}, {"vds": 2.1}, "rising"),
    ("id", {"l": 1.0}, {"l": 2.0}, "falling"),
    ("id", {"vsb": 0.0}, {"vsb": 0.5}, "falling"),
])
def test_between_grid_points(tables, name, low, high, direction):
    table = tables["nfet_g5v0d10v5"]
    base = {"l": 1.0, "vgs": 1.2, "vds": 1.8, "vsb": 0.0}
    first = table.value(name, **{**base, **low})
    second = table.value(name, **{**base, **high})
    assert (second > first) if direction == "rising" else (second < first)
    middle = {key: (low[key] + high[key]) / 2 for key in low}
    found = table.value(name, **{**base, **middle})
    assert min(first, second) < found < max(first, second)


def test_gm_id_at_grid_point_returns_its_vgs(tables):
    table = tables["nfet_g5v0d10v5"]
    point = {"l": 1.0, "vds": 1.8, "vsb": 0.5}
    gm_id = stored(table, "gm", vgs=1.0, **point) / stored(table, "id", vgs=1.0, **point)
    assert table.vgs(gm_id, **point) == pytest.approx(1.0, abs=1e-9)
    found = table.at_gm_id(gm_id, **point)
    assert found["id_w"] == pytest.approx(stored(table, "id", vgs=1.0, **point), rel=1e-9)


def test_gm_id_between_grid_points_is_consistent(tables):
    table = tables["pfet_g5v0d10v5"]
    point = {"l": 1.5, "vds": 1.65, "vsb": 0.25}
    vgs = table.vgs(10.0, **point)
    assert table.value("gm_id", vgs=vgs, **point) == pytest.approx(10.0, rel=1e-6)
    assert table.at_gm_id(12.0, **point)["vgs"] < vgs


# ---------------------------------------------------------------------------
# Built tables between the stored lengths
# ---------------------------------------------------------------------------

# Lengths off the stored ones in every model bin, at a cold and a hot corner,
# with VDS and VSB on the table grid
BETWEEN = (0.5625, 0.65, 0.9125, 1.75, 3.5)  # um
EXTREMES = {"ss": (-40.0, 3.0, 1.0), "ff": (125.0, 1.5, 0.0)}  # C, VDS and VSB in V
BETWEEN_GM_ID = (12.0, 6.0)  # 1/V, where VGS is picked
WITHIN = {"id": 0.02, "gm": 0.02, "gds": 0.05}
BETWEEN_CASES = [(corner, device, l, gm_id) for corner in EXTREMES for device in sweep.DEVICES
                 for l in BETWEEN for gm_id in BETWEEN_GM_ID]

OPERATING_POINTS = """\
* operating points between the stored lengths for test_gmid
.lib {library} {corner}
.option temp={temp}
{devices}
.control
set num_threads=1
op
{prints}
quit
.endc
.end
"""


def built_table(corner, device):
    table = lookup.load(corner, device)
    lengths = table.data["L"]
    if lengths.size != len(sweep.LENGTHS) or not np.allclose(lengths, sweep.LENGTHS, rtol=0, atol=1e-9):
        pytest.fail(f"{table.path} holds other lengths than sweep.LENGTHS; run `make tables`")
    return table


def operating_points(folder, corner, cases, bias=None, names=WITHIN):
    """{case: {name: value}} of one ngspice .op, every case (device, L, VGS) a device of its own, at the corner's
    extremes or at bias (temperature, VDS, VSB). A case (device, L, VGS, VDS, VSB) takes its own VDS and VSB."""
    temp, shared_vds, shared_vsb = bias or EXTREMES[corner]
    geometry = (f"ad={sweep.WIDTH * sweep.STRIP:g} as={sweep.WIDTH * sweep.STRIP:g} "
                f"pd={2 * (sweep.WIDTH + sweep.STRIP):g} ps={2 * (sweep.WIDTH + sweep.STRIP):g}")
    devices, prints = [], []
    for index, (device, l, vgs, *own) in enumerate(cases):
        vds, vsb = own or (shared_vds, shared_vsb)
        sign = 1 if device.startswith("nfet") else -1
        devices += [f"vg{index} g{index} 0 dc {sign * vgs:g}",
                    f"vd{index} d{index} 0 dc {sign * vds:g}",
                    f"vb{index} b{index} 0 dc {-sign * vsb:g}",
                    f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{device} "
                    f"w={sweep.WIDTH:g} l={l:g} nf=1 {geometry}"]
        prints.append("print " + " ".join(f"@m.x{index}.msky130_fd_pr__{device}[{name}]" for name in names))
    (folder / ".spiceinit").write_text(sweep.spinit())
    (folder / "between.sp").write_text(OPERATING_POINTS.format(
        library=tech.kit_file(sweep.KIT, sweep.LIBRARY), corner=corner, temp=temp,
        devices="\n".join(devices), prints="\n".join(prints)))
    result = subprocess.run(["ngspice", "-b", "between.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name.lower(): float(value)
             for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)\s*$", result.stdout, re.M)}
    # The tables hold the channel current. At VDS = 3 V and -40 C the drain also
    # carries up to half as much again as impact-ionisation current to the bulk,
    # so the device's own id is compared and not i(vd).
    points = {}
    for index, case in enumerate(cases):
        vectors = {name: f"@m.x{index}.msky130_fd_pr__{case[0]}[{name}]" for name in names}
        assert all(vector in found for vector in vectors.values()), result.stdout
        points[tuple(case)] = {name: found[vector] for name, vector in vectors.items()}
    return points


@pytest.fixture(scope="module")
def between(tmp_path_factory):
    """{case: (VGS on the grid, {id, gm, gds} of ngspice)} of every case."""
    gates = {}
    for corner, device, l, gm_id in BETWEEN_CASES:
        temp, vds, vsb = EXTREMES[corner]
        table = built_table(corner, device)
        grid = table.data["VGS"]
        gates[corner, device, l, gm_id] = float(grid[np.argmin(np.abs(grid - table.vgs(gm_id, l, vds, vsb, temp)))])
    # Both corners run at once, because ngspice takes 10 s to load the kit's library.
    with ThreadPoolExecutor(max_workers=len(EXTREMES)) as pool:
        jobs = {}
        for corner in EXTREMES:
            cases = sorted({(device, l, vgs) for (where, device, l, _), vgs in gates.items() if where == corner})
            jobs[corner] = pool.submit(operating_points, tmp_path_factory.mktemp(f"between_{corner}"), corner, cases)
        found = {(corner, *case): point for corner, job in jobs.items() for case, point in job.result().items()}
    return {case: (vgs, found[case[0], case[1], case[2], vgs]) for case, vgs in gates.items()}


@pytest.fixture(scope="module")
def budget_tables():
    return ota.Tables()


@pytest.mark.parametrize("corner, device, l, gm_id", BETWEEN_CASES)
def test_look_ups_between_lengths_match_operating_point(between, budget_tables, corner, device, l, gm_id):
    temp, vds, vsb = EXTREMES[corner]
    table = built_table(corner, device)
    assert np.min(np.abs(table.data["L"] - l)) > 0.01
    vgs, reference = between[corner, device, l, gm_id]
    curves = budget_tables.curves(corner, device, temp, l, vds, vsb)
    gate = int(np.argmin(np.abs(table.data["VGS"] - vgs)))
    for name, within in WITHIN.items():
        assert reference[name] > 0
        value = table.value(name, l, vgs, vds, vsb, temp) * table.width
        assert value == pytest.approx(reference[name], rel=within), f"lookup {name}"
        assert curves[name][gate] * table.width == pytest.approx(reference[name], rel=within), f"ota {name}"


# cascodes between the stored VSB of 0 and 0.5 V, in moderate inversion, where linear interpolation at one VGS
# put id 30 to 120 % high
BULK_CASES = [("nfet_g5v0d10v5", 1.99, vgs) for vgs in (1.0, 1.05, 1.2)] + \
             [("pfet_g5v0d10v5", 1.0, vgs) for vgs in (1.2, 1.3, 1.5)]
BULK = {"temp": 27.0, "vds": 1.3, "vsb": 0.325}
BULK_WITHIN = {"id": 0.03, "gm": 0.03, "gmbs": 0.04}


@pytest.fixture(scope="module")
def bulk_points(tmp_path_factory):
    found = operating_points(tmp_path_factory.mktemp("bulk"), "tt", BULK_CASES,
                             bias=(BULK["temp"], BULK["vds"], BULK["vsb"]), names=BULK_WITHIN)
    return [{name: abs(value) for name, value in found[case].items()} for case in BULK_CASES]


@pytest.mark.parametrize("index", range(len(BULK_CASES)))
def test_look_ups_between_stored_bulk_biases_match_operating_point(bulk_points, budget_tables, index):
    device, l, vgs = BULK_CASES[index]
    table = built_table("tt", device)
    assert np.min(np.abs(table.data["VSB"] - BULK["vsb"])) > 0.1
    curves = budget_tables.curves("tt", device, BULK["temp"], l, BULK["vds"], BULK["vsb"])
    for name, within in BULK_WITHIN.items():
        stored = "gmb" if name == "gmbs" else name
        value = table.value(stored, l, vgs, BULK["vds"], BULK["vsb"], BULK["temp"]) * table.width
        assert value == pytest.approx(bulk_points[index][name], rel=within), f"lookup {name}"
        from_curves = np.interp(vgs, table.data["VGS"], curves[stored]) * table.width
        assert from_curves == pytest.approx(value, rel=0.01), f"ota {name}"


def test_bulk_interpolation_of_a_shifted_curve_by_hand():
    # curves that are one curve shifted by their thresholds, 0.8 V at VSB 0 and 1.0 V at VSB 1, are read at the
    # same overdrive: at VSB 0.5 with vth 0.9 V, VGS 1.4 V reads the curve at 0.5 V of overdrive, 0.25 (its
    # square), where a plain average at VGS 1.4 V gives (0.6² + 0.4²)/2 = 0.26
    gates = np.linspace(0.0, 3.0, 3001)
    vth = np.array([np.full(gates.size, 0.8), np.full(gates.size, 1.0)])
    values = np.array([[np.clip(gates - 0.8, 0, None) ** 2 + 1e-9], [np.clip(gates - 1.0, 0, None) ** 2 + 1e-9]])
    found = lookup.across_bulks(np.array([0.0, 1.0]), gates, values, vth, 0.5)[0]
    assert np.interp(1.4, gates, found) == pytest.approx(0.25, rel=1e-3)
    # a stored VSB returns its own curve, and rows swept at the first VSB alone are read there
    assert np.array_equal(lookup.across_bulks(np.array([0.0, 1.0]), gates, values, vth, 1.0), values[1])
    first = lookup.across_bulks(np.array([0.0, 1.0]), gates, values, vth, 0.5, first_only=(0,))[0]
    assert np.interp(1.4, gates, first) == pytest.approx(0.25, rel=1e-3)


def test_length_at_bin_edge_takes_upper_bin():
    table = built_table("ff", "pfet_g5v0d10v5")
    point = {"vgs": 0.8, "vds": 3.3, "vsb": 1.0}
    t = table.temperature_index(125.0)
    lower, upper = (stored(table, "id", l, t=t, **point) for l in (0.5999, 0.6))
    assert abs(upper / lower - 1) > 0.05
    assert table.value("id", l=0.6, temp=125.0, **point) == pytest.approx(upper, rel=1e-9)
    assert table.value("id", l=0.59995, temp=125.0, **point) == pytest.approx(lower, rel=1e-3)


@pytest.mark.parametrize("l", [0.45, 4.2])
def test_length_outside_sweep_refused(budget_tables, l):
    table = built_table("ss", "nfet_g5v0d10v5")
    with pytest.raises(lookup.TableError, match=rf"L = {l:g} um is outside the swept range 0.5 to 4 um"):
        table.value("id", l=l, vgs=1.0, vds=1.8, temp=-40.0)
    with pytest.raises(ota.BudgetError, match=rf"L = {l:g} is outside the ss nfet_g5v0d10v5 table \(0.5 to 4\)"):
        budget_tables.curves("ss", "nfet_g5v0d10v5", -40.0, l, 1.8, 0.0)


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

def test_outside_range_names_axis(tables):
    table = tables["nfet_g5v0d10v5"]
    with pytest.raises(lookup.TableError, match=r"L = 4 um is outside the swept range 1 to 2 um"):
        table.value("id", l=4.0, vgs=1.0, vds=1.8)
    with pytest.raises(lookup.TableError, match=r"VDS = 3.5 V is outside the swept range 0 to 3.3 V"):
        table.value("id", l=1.0, vgs=1.0, vds=3.5)


def test_gm_id_beyond_peak_refused(tables):
    with pytest.raises(lookup.TableError, match=r"gm/ID = 60 1/V is outside the reachable range"):
        tables["nfet_g5v0d10v5"].vgs(60.0, l=1.0, vds=1.8)


def test_temperature_not_stored(tables):
    with pytest.raises(lookup.TableError, match=r"holds 27 C, not 125 C"):
        tables["nfet_g5v0d10v5"].value("id", l=1.0, vgs=1.0, vds=1.8, temp=125)


def test_missing_table_names_make_target(tmp_path):
    with pytest.raises(lookup.TableError, match=r"make tables"):
        lookup.load("tt", "nfet_g5v0d10v5", root=tmp_path)


def test_garbled_table(tmp_path):
    (tmp_path / "tt_nfet_g5v0d10v5.npz").write_text("not a table\n")
    with pytest.raises(lookup.TableError, match=r"is not a readable gm/ID table"):
        lookup.load("tt", "nfet_g5v0d10v5", root=tmp_path)
    np.savez(tmp_path / "tt_pfet_g5v0d10v5.npz", L=np.array([1.0]))
    with pytest.raises(lookup.TableError, match=r"lacks kit, corner, device"):
        lookup.load("tt", "pfet_g5v0d10v5", root=tmp_path)


def test_unknown_corner(built):
    out, _ = built
    with pytest.raises(lookup.TableError, match=r"unknown corner 'typical'"):
        lookup.load("typical", "nfet_g5v0d10v5", root=out)


def test_unknown_device(built):
    out, _ = built
    with pytest.raises(lookup.TableError, match=r"unknown device 'nfet_01v8'"):
        lookup.load("tt", "nfet_01v8", root=out)


def test_wrong_kit_refused(built):
    out, _ = built
    with pytest.raises(tech.KitError, match=r"kit 'nokit' is not supported"):
        lookup.load("tt", "nfet_g5v0d10v5", kit="nokit", root=out)


def test_sweep_refuses_incomplete_results():
    with pytest.raises(sweep.SweepError, match=r"lacks the vector"):
        sweep.take({}, "@m.xn0.msky130_fd_pr__nfet_g5v0d10v5[gm]", 4, Path("dc_0_0.raw"))
    table = {"id": np.ones((1, 1, 2, 2, 1)), "gm": np.array([[[[[1.0], [np.nan]]]]])}
    with pytest.raises(sweep.SweepError, match=r"gm holds 1 points that are not finite"):
        sweep.check_table(table, "tt nfet_g5v0d10v5")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(script):
        path = folder / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    return install


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt'\nexit 1\n", r"ngspice exited with 1"),
    ("exit 0\n", r"ngspice stopped before the end of the deck"),
    (f"echo 'Warning: singular matrix'\necho '{sweep.DONE}'\n", r"ngspice reported .*singular matrix"),
    (f"echo '{sweep.DONE}'\n", r"ngspice wrote no dc_0_0.raw"),
])
def test_failed_ngspice_run_writes_no_table(tmp_path, fake_ngspice, script, message):
    fake_ngspice(script)
    out = tmp_path / "out"
    with pytest.raises(sweep.SweepError, match=message):
        sweep.run_corner("tt", out, GRID)
    assert not list(out.glob("*.npz")) and not list(out.glob("*.mat"))


def test_sweep_command_fails_on_failed_corner(tmp_path, fake_ngspice, capsys):
    fake_ngspice("exit 3\n")
    assert sweep.main(["--out", str(tmp_path / "out"), "--corners", "tt"]) == 1
    assert "tt  FAILED  ngspice exited with 3" in capsys.readouterr().err


def test_sweep_command_refuses_wrong_kit(tmp_path, capsys):
    assert sweep.main(["--out", str(tmp_path), "--kit", "nokit"]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Weak inversion
# ---------------------------------------------------------------------------

# About 10 pA on 10 um of a pfet at ss and -40 C, at a stored L and VSB, each VGS halfway between two stored
# ones and each VDS between two stored ones, low and high. On 0.1 V steps of VDS read linearly, and through a
# PCHIP of the values in VGS, gds reads 18.9 and 20.5 % high at VDS = 0.1625 V.
WEAK = {"corner": "ss", "device": "pfet_g5v0d10v5", "temp": -40.0, "l": 1.0}
WEAK_BIAS = [(vds, vsb) for vds in (0.1625, 1.65) for vsb in (0.0, 0.5)]
WEAK_CURRENT = 1e-12  # A/um
WEAK_WITHIN = {"id": 5e-4, "gm": 5e-4, "gds": 1e-3}


def weak_gate(table, vds, vsb):
    """The VGS halfway between the two stored VGS whose id at the nearest stored VDS brackets WEAK_CURRENT."""
    t = table.temperature_index(WEAK["temp"])
    index = [int(np.argmin(np.abs(table.data[axis] - value))) for axis, value in
             (("L", WEAK["l"]), ("VDS", vds), ("VSB", vsb))]
    current = table.data["id"][t, index[0], :, index[1], index[2]]
    step = int(np.nonzero((current[:-1] <= WEAK_CURRENT) & (current[1:] > WEAK_CURRENT))[0][-1])
    return round(float(table.data["VGS"][step:step + 2].mean()), 4)


@pytest.fixture(scope="module")
def weak_points(tmp_path_factory):
    table = built_table(WEAK["corner"], WEAK["device"])
    cases = [(WEAK["device"], WEAK["l"], weak_gate(table, vds, vsb), vds, vsb) for vds, vsb in WEAK_BIAS]
    found = operating_points(tmp_path_factory.mktemp("weak"), WEAK["corner"], cases, bias=(WEAK["temp"], 0, 0),
                             names=WEAK_WITHIN)
    return [(case, {name: abs(value) for name, value in found[case].items()}) for case in cases]


@pytest.mark.xfail(reason="anistage:miss:weak_inversion_lookup", raises=AssertionError, strict=True)
@pytest.mark.parametrize("index", range(len(WEAK_BIAS)))
def test_weak_inversion_look_ups_match_operating_point(weak_points, budget_tables, index):
    (device, l, vgs, vds, vsb), reference = weak_points[index]
    table = built_table(WEAK["corner"], device)
    for axis, value in (("L", l), ("VSB", vsb)):
        assert np.min(np.abs(table.data[axis] - value)) < 1e-9
    for axis, value in (("VGS", vgs), ("VDS", vds)):
        assert np.min(np.abs(table.data[axis] - value)) > 0.005
    assert 0.3 < reference["id"] / (WEAK_CURRENT * table.width) < 3
    for name, within in WEAK_WITHIN.items():
        value = table.value(name, l, vgs, vds, vsb, WEAK["temp"]) * table.width
        assert value == pytest.approx(reference[name], rel=within), f"lookup {name}"

    # the budget's reading of one device that carries the simulated current
    corner = stage.Corner("ss_cold", WEAK["corner"], WEAK["temp"], "nom")
    point = ota.at_current(budget_tables, corner, "in", l, table.width, reference["id"], vds, vsb)
    assert point.vgs == pytest.approx(vgs, abs=2e-5)
    for name, within in WEAK_WITHIN.items():
        assert point.values[name] * table.width == pytest.approx(reference[name], rel=within), f"ota {name}"
