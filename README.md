# anistage

anistage designs one stage of a pipelined ADC on the SKY130 open PDK: a fully differential, flip-over 1.5-bit MDAC with a folded-cascode OTA, switched-capacitor common-mode feedback and Cs/Cf swap switches for background calibration. It runs at 10 MS/s from 3.3 V and uses only the thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1. The stage is sized by gm/ID in Python, starting from its residue equation, drawn in klayout.db and judged after extraction over corners and mismatch.

## 1. Set-up

Two commands are the whole set-up. Both create the Python environment in .venv on first use.

| Command | Does |
|---|---|
| `make` | builds everything up to views (`make build`), then runs sign-off once |
| `make test` | runs pytest and the project's own guard-ring check on every built cell |

The project needs `signoff`, the machine's sign-off command, on PATH, with the SKY130 PDK under `$PDK_ROOT` and Magic, Netgen, KLayout and ngspice. Sign-off judges the build against the locked specification in signoff/mdac15.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending, which CI prints.

## 2. Cells

The first cells are the primitives that the stage is drawn from. Every transistor sits inside its own closed tap ring (p-tap for an nfet, n-tap inside the n-well for a pfet), with one dummy gate at each end of its fingers. Each cell is drawn by anistage.layout from the parameters in anistage/cells.py, and its LVS reference netlist is written from the same parameters by anistage.schematic.spice.

The cells signed off in CI are listed below. Areas are from the CI run of 2026-12-20 (.ci/run on a clean clone).

| Cell | Contents | Ports | Area (um²) |
|---|---|---|---|
| hvnfet_gr | nfet_g5v0d10v5, W = 40 um in 4 fingers, L = 1 um | d g s b | 149.8 |
| hvpfet_gr | pfet_g5v0d10v5, W = 40 um in 4 fingers, L = 1 um | d g s b | 158.3 |
| tgate | nfet and pfet of 10/0.5 um in parallel, driver inverter of 1/0.5 and 2/0.5 um on vddd | a b en vddd vss | 225.4 |
| swapsw | four tgates from one capacitor plate to out, vrefp, vrefn and vcm | plate out vrefp vrefn vcm en_out en_vrefp en_vrefn en_vcm vddd vss | 881.4 |

In tgate, en high closes the switch. The nfet bodies are tied to vss and the pfet bodies to vddd. Signals run on met2 buses inside each ring and on met3 straps between devices, and the rings are on met1.

## 3. Layout checks

A removed guard ring is not seen by DRC, LVS or extraction, so the project has its own check. `make check-layout` runs it on every GDS in build/gds. It finds each thick-oxide transistor (poly over diffusion under hvi) and requires it to lie inside a hole of a closed tap region of the right type, and it prints every transistor that lacks one. The planted fault guard_ring_removed leaves the tap out of the driver pfet rings, and sign-off requires this check to catch it.

## 4. gm/ID tables

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at the corners tt, ss, ff, sf and fs, one ngspice process a corner on one thread each, and writes build/gmid/CORNER_DEVICE.npz with a MATLAB file a temperature in the layout that the gm/ID starter kit reads. tt is swept at 27 °C and the other corners at −40 and 125 °C. One finger of W = 10 um is swept at eleven lengths from 0.5 to 4 um, over VGS and VDS from 0 to 3.3 V in 25 mV and 100 mV steps and VSB of 0, 0.5 and 1 V. pfet voltages are stored as magnitudes. Every quantity is stored per um of width: id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cgb and cdd (with the drain junction of one whole strip), and the thermal and flicker noise densities of the drain current. A third table a corner, CORNER_switch.npz, holds the on-conductance and drain capacitance of both devices as 0.5 um switches over the signal level. Tables are never committed.

The look-ups in anistage.gmid.lookup interpolate any quantity at (L, VGS, VDS, VSB) at a stored temperature, and find VGS, ID/W, gm/gds, fT and every other quantity at a given gm/ID on the branch above the last gm/ID peak. A table point agrees with a separate ngspice operating point within 1 % in id, gm and gds, and the switch conductance with a direct current measurement, in the tests.

The curves below are from `python -m anistage.gmid.lookup --curve tt DEVICE --l 1`, on the tables of the `make tables` run of 2026-12-20, at 27 °C, L = 1 um, VDS = 1.65 V and VSB = 0.

| nfet VGS (V) | gm/ID (1/V) | ID/W (uA/um) | gm/gds | fT (GHz) |
|---:|---:|---:|---:|---:|
| 0.809 | 18.0 | 0.213 | 424 | 0.24 |
| 0.893 | 14.0 | 0.823 | 403 | 0.73 |
| 0.929 | 12.0 | 1.31 | 370 | 0.99 |
| 0.970 | 10.0 | 2.06 | 327 | 1.29 |
| 1.024 | 8.0 | 3.33 | 276 | 1.66 |
| 1.104 | 6.0 | 5.79 | 218 | 2.16 |
| 1.252 | 4.0 | 11.9 | 152 | 2.94 |
| 1.393 | 3.0 | 19.3 | 115 | 3.56 |

| pfet VSG (V) | gm/ID (1/V) | ID/W (uA/um) | gm/gds | fT (GHz) |
|---:|---:|---:|---:|---:|
| 1.023 | 18.0 | 0.090 | 221 | 0.15 |
| 1.107 | 14.0 | 0.349 | 205 | 0.42 |
| 1.145 | 12.0 | 0.567 | 185 | 0.56 |
| 1.187 | 10.0 | 0.895 | 161 | 0.72 |
| 1.239 | 8.0 | 1.42 | 133 | 0.88 |
| 1.313 | 6.0 | 2.38 | 101 | 1.06 |
| 1.450 | 4.0 | 4.62 | 67 | 1.30 |
| 1.586 | 3.0 | 7.37 | 49 | 1.51 |

The `make tables` run of 2026-12-20 on 8 cores took 1 min 57 s (tt 61 s, the other corners 107 to 116 s), 548 MB of tables. The largest ngspice process peaked at 261 MB resident and all five together near 1 GB. About three quarters of the time is the noise, a .noise analysis at every bias point. Note that the kit's nfet gives negative channel thermal noise in triode (VGS above 1.75 V, VDS below 0.7 V), which the sweep stores as simulated and reports.

## 5. Budget and sizing

The budget starts from the residue of the flip-over stage, r = [2x(1 + N·δC/2) − D1(1 + N·δC)·Vref](1 + δg), and maps it onto three quantities: the capacitor size (kT/C with the summing-node parasitic, and MiM mismatch read from the kit's models), the OTA gain (static error 1/(A·β), with β taking the input-pair Cgg, the switch junctions and top-plate wiring) and the settling time (slewing from the branch currents, then a two-pole step response at the loop's phase margin, with every switch pole in it). Noise adds the sampled kT/C, the thermal and flicker noise of the folded cascode through the hold-phase loop and the hold-phase switches. Each Ron·C in the loop is held to 0.3 ns at ss_cold and 2.15 V, which sizes the transmission gates.

`make sizing` minimises the vdda current with scipy's SLSQP over gm/ID and L of each device group, the tail and branch currents, the MiM unit count and vcmi, with every constraint evaluated at every corner from that corner's own tables. The unit count is sized as a real number first and then rounded up and the rest sized again. The result is written to build/design/mdac15.json, and the same tables give a byte-identical file. Each margin is stated once, with its reason, in anistage/budget/sizing.py.

The table below is from the `make sizing` run of 2026-12-20 on the tables of the `make tables` run of that day.

| Constraint | Value | Limit | Margin | Binding corner |
|---|---:|---:|---:|---|
| gain (dB) | 69.01 | ≥ 66 | 3 | ff_hot |
| phase margin (deg) | 71.65 | ≥ 60 | 5 | ss_cold |
| settling time to 0.05 % (ns) | 39.99 | ≤ 40 | half the error limit | ss_hot |
| noise (uVrms) | 129.9 | ≤ 150 | 20 | ff_hot |
| output low end (V) | 0.773 | ≤ 1.15 | 0.05 | ss_hot |
| output high end (V) | 2.394 | ≥ 2.15 | 0.05 | ss_hot |
| input pair headroom (V) | 1.752 | ≥ 0 | 100 mV in each device | ff_hot |
| tail headroom (V) | 0.263 | ≥ 0 | 100 mV in each device | ss_cold |
| supply current (mA) | 0.398 | ≤ 2 | 0.2 | tt |

At their worst corners the static residue error is 0.087 %, the dynamic error 0.050 % and their sum 0.130 %. The feedback factor is 0.41 to 0.43 and the sampled kT/C noise 69 to 107 uVrms (ff_hot). The sized groups of one half are listed below. Cs and Cf are 9 units of 6 × 6 um each (681 fF nominal, σ(δC) of 0.037 %), the plate switches are 34.3 um and the top-plate switch 68.7 um a device, and vcmi is 1.65 V.

| Group | Device | W (um) | L (um) | gm/ID at tt (1/V) | ID (uA) |
|---|---|---:|---:|---:|---:|
| input pair | pfet_g5v0d10v5 | 166.8 | 0.5 | 15.2 | 77.8 |
| tail | pfet_g5v0d10v5 | 187.2 | 1.0 | 10.0 | 155.6 |
| nfet source | nfet_g5v0d10v5 | 35.2 | 1.5 | 5.0 | 148.8 |
| nfet cascode | nfet_g5v0d10v5 | 33.2 | 1.2 | 8.2 | 71.0 |
| pfet cascode | pfet_g5v0d10v5 | 38.4 | 1.0 | 6.7 | 71.0 |
| pfet source | pfet_g5v0d10v5 | 57.1 | 2.0 | 5.0 | 71.0 |

The budget also applies each planted sizing change to the sized design and evaluates it with the right tables. The sizing that reads the ff tables for the ss corners misses the settling row at ss_hot (0.104 %), which is only 4 % past the limit in the budget's own model. Halving the input pair after sizing misses the settling row at ss_hot (0.150 %) but keeps 68.1 dB of gain (ff_hot), so it is not predicted to cross the gain row.

| Planted change | Least gain (dB) | Least PM (deg) | Largest settling error (%) | Largest noise (uVrms) | Rows crossed |
|---|---:|---:|---:|---:|---|
| ss_sized_from_ff | 69.01 (ff_hot) | 71.0 (ss_cold) | 0.1044 (ss_hot) | 128.4 (ff_hot) | settling |
| half_input_pair | 68.05 (ff_hot) | 74.1 (ss_cold) | 0.1498 (ss_hot) | 129.1 (ff_hot) | settling |

The budget takes the pfet input pair that the plan names as its default. An nfet input pair was not evaluated.

## 6. CI times

.ci/run installs what it needs, runs `make test` and then `make`, and prints signoff/pending. `make test` builds the gm/ID tables first, because the budget's tests read them, and `make` finds them built. The steps below were timed on a clean clone with an empty HOME, on 8 cores, on 2026-12-20.

| Step | Time |
|---|---|
| Python environment (pip into .venv) | about 50 s |
| make tables | 147 s |
| pytest (105 tests, ngspice runs included) | 19 s |
| make check-layout | 1 s |
| make sizing (two sizings side by side, the real one and the planted ff-for-ss one) | 95 s |
| make build, the rest (netlists, layouts, LEF) | 2 s |
| signoff run, whole | 14 s |
| of which drc, pex, lvs, lef | 8 s, 5 s, 2 s, 0 s, partly in parallel |
| of which faults (guard_ring_removed) | 4 s |
| Whole .ci/run | 5 min 35 s |
