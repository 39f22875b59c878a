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

## 4. CI times

.ci/run installs what it needs, runs `make test` and then `make`, and prints signoff/pending. The steps below were timed on a clean clone with an empty HOME, on 8 cores, on 2026-12-20.

| Step | Time |
|---|---|
| Python environment (pip into .venv) | 67 s |
| pytest (29 tests) | 1 s |
| make check-layout | 1 s |
| make build (netlists, layouts, LEF) | 2 s |
| signoff run, whole | 17 s |
| of which drc, pex, lvs, lef | 11 s, 6 s, 3 s, 1 s, partly in parallel |
| of which faults (guard_ring_removed) | 4 s |
| Whole .ci/run | 86 s |
