# anistage

anistage designs one stage of a pipelined ADC on the SKY130 open PDK: a fully differential, flip-over 1.5-bit MDAC with a folded-cascode OTA, switched-capacitor common-mode feedback and Cs/Cf swap switches for background calibration. It runs at 10 MS/s from 3.3 V and uses only the thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1. The stage is sized by gm/ID in Python, starting from its residue equation, drawn in klayout.db and judged after extraction over corners and mismatch.

## 1. Set-up

Two commands are the whole set-up. Both create the Python environment in .venv on first use.

| Command | Does |
|---|---|
| `make` | builds everything up to views (`make build`), then runs sign-off once |
| `make test` | runs pytest and the project's own guard-ring check on every built cell |

`make build` runs, in order, `make tables`, `make sizing`, `make schematics`, `make netlists`, `make layouts` and `make views`. `make design` writes the design file again from its own design without sizing, the narrowest build of a change to what the sizing writes. `make predictions` (Section 5.2) and `make residue-check` (Section 7) are not part of `make build` or CI, and each figure of theirs in this file names its run.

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

The stage's own cells are generated as xschem schematics from the sizing result (Section 6) and have no layout yet. They are listed below.

| Cell | Contents |
|---|---|
| tgplate | transmission gate of the plate switch size with its driver on vddd |
| tgtop | transmission gate of the summing-node switch size with its driver |
| platesw | five tgplate from one bottom plate to vin, out, vrefp, vrefn and vcm |
| ctrl | static CMOS decode of phi2, swap, dp and dm into the eight phase-2 enables, dp = dm = 1 taken as 0 |
| caparray | Cs and Cf of both halves and the dummy units, from cap_mim_m3_1 |
| fdota | folded-cascode OTA with its bias network and switched-capacitor CMFB, pins sensep, sensen and cmfb |
| mdac15 | the stage, with the ports of the plan's Section 1.2 |

## 3. Layout checks

A removed guard ring is not seen by DRC, LVS or extraction, so the project has its own check. `make check-layout` runs it on every GDS in build/gds. It finds each thick-oxide transistor (poly over diffusion under hvi) and requires it to lie inside a hole of a closed tap region of the right type, and it prints every transistor that lacks one. The planted fault guard_ring_removed removes every layer of the ring of each driver pfet (tap, implant, contacts, li1 and met1) and takes the driver's source and the vddd pin to the switch pfet's ring, whose n-well the driver shares. The faulted layout passes the kit's DRC in KLayout and Magic and passes LVS (runs of 2026-12-20 on a patched copy, `signoff run signoff/mdac15.toml --only drc` and `--only lvs`), so only this check reports it, and sign-off requires this check to catch it.

## 4. gm/ID tables

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at the corners tt, ss, ff, sf and fs, one ngspice process a corner on one thread each, and writes build/gmid/CORNER_DEVICE.npz with a MATLAB file a temperature in the layout that the gm/ID starter kit reads. tt is swept at 27 °C and the other corners at −40 and 125 °C. One finger of W = 10 um is swept at 22 lengths from 0.5 to 4 um, over VGS and VDS from 0 to 3.3 V in 25 mV and 100 mV steps and VSB of 0, 0.5 and 1 V. pfet voltages are stored as magnitudes. Every quantity is stored per um of width: id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cgb and cdd (with the drain junction of one whole strip), and the thermal and flicker noise densities of the drain current. Noise is swept at VSB = 0 on VDS steps of 0.3 V, interpolated linearly in VDS and repeated at every VSB, because a noise point costs as much as a dc sweep row and the budget reads noise only of devices whose source sits at their bulk. A third table a corner, CORNER_switch.npz, holds the on-conductance and drain capacitance of both devices as 0.5 um switches over the signal level. Tables are never committed.

The models of both devices are binned in L with edges at 0.6, 0.8, 1, 2 and 4 um, and id, gm and gds step by up to 16 %, 16 % and 21 % across an edge, so no interpolation across an edge can hold 2 %. The sweep therefore stores each edge from 0.6 to 2 um 0.1 nm short of it as well, and the look-ups fit a cubic spline of the logarithm of each quantity against 1/L through the lengths of one bin only, because the kit's bin parameters are linear in 1/L. Between the stored lengths this agrees with ngspice within 1.2 % in id and gm and 2.4 % in gds at every corner (gm/ID 3 to 20 1/V, VDS at least 0.1 V above vdsat), where linear interpolation over the earlier eleven lengths was off by up to 79 %, 78 % and 102 %. The tests hold 40 points at lengths between the stored ones, at ss −40 °C and ff 125 °C, to 2 % in id and gm and 5 % in gds against a direct ngspice operating point. The models are binned in W as well, and the tables hold fingers of the 7 to 15 um bin alone, so every analog finger of the design is drawn 7 to 15 um wide.

The look-ups in anistage.gmid.lookup interpolate any quantity at (L, VGS, VDS, VSB) at a stored temperature, and find VGS, ID/W, gm/gds, fT and every other quantity at a given gm/ID on the branch above the last gm/ID peak. A table point agrees with a separate ngspice operating point within 1 % in id, gm and gds, and the switch conductance with a direct current measurement, in the tests. Note that at high VDS the kit's pfet carries impact-ionisation current to its bulk (7 uA of 21 uA at ss, −40 °C, VSD 3 V, VBS 1 V) that the tables' id and gds leave out.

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

The `make tables` run of 2026-12-20 at 22:41 on 8 cores, partly loaded, took 2 min (tt 68 s, the other corners 115 to 117 s) and wrote 1.1 GB of tables. Note that the kit's nfet gives negative channel thermal noise in triode (VGS above 1.75 V, VDS below 0.7 V), which the sweep stores as simulated and reports.

## 5. Budget and sizing

The budget starts from the residue of the flip-over stage, r = [2x(1 + N·δC/2) − D1(1 + N·δC)·Vref](1 + δg), and maps it onto three quantities: the capacitor size (kT/C with the summing-node parasitic, and MiM mismatch read from the kit's models), the OTA gain (static error from the loop gain at 10 Hz) and the settling time. Noise adds the sampled kT/C, the thermal and flicker noise of the folded cascode through the hold-phase loop and the hold-phase switches. Each plate switch's Ron·C is held to 0.3 ns at ss_cold and 2.15 V, which sizes the transmission gates. The summing-node switch is held to 0.75 ns with both capacitors at vcmi, where it sits. Its channel charge divides between vcmi and the top plates as the plate switches' signal-dependent resistance lets it, and a switch sized like the others bent the residue by up to 4 mV from the fitted line (Section 7).

The hold phase is evaluated as a small nodal network (anistage/budget/loop.py) rather than as a list of poles. Every switch is its on-resistance, so the capacitor it feeds forms a pole-zero pair with it. The input pair's gate-drain capacitance couples the summing node to the folding node, whose swing multiplies it. The folding node keeps its own share of the signal current ahead of the cascode. The phase margin and crossover are read from the return ratio at the OTA's output pin, from one voltage and one current injection as the loop bench does. Settling starts from the worst sequence of the settle bench. After the opposite full-scale residue the next stage's plates hold that residue, and as phi2 closes they share their charge with the output, so the output travels the full-scale step plus that share of it (held_share, about 0.6 of a step). The difference slews on the mean of the two sides' currents, (min(I_tail/2, I_branch) + I_tail/2)/2 per side into C_L, and the branch is held at no less than half the tail, so that the nfet cascode never cuts off while the stage slews. The linear part that follows is the slowest of three responses: the one-pole loop at the predicted crossover, the two-pole loop at the predicted phase margin, and the step response of the nodal network itself, computed from its modes. The one-pole figure is the floor, because a pessimistic margin turned into an equivalent second pole gives an optimistic settling time (a test holds this at margins from 89° down to 40°). The network's own response catches the doublet that the next stage's summing-node switch forms with its capacitors, which lifts the crossover while it slows the tail. The cascode gate levels at each corner come from the bias diodes that the sizing corner designs, so the sources' headroom at the other corners is the bias network's, not an assumed 100 mV.

`make sizing` minimises the supply current with scipy's SLSQP over gm/ID and L of each device group, the tail and branch currents, the MiM unit count and vcmi, with every constraint evaluated at every corner from that corner's own tables. Each group's L stays inside one model bin, because the models step at the bin edges. The unit count is sized as a real number first, then rounded up and the rest sized again, and lengths and finger widths are then put on the 10 nm grid. The result is written to build/design/mdac15.json, with the figures of the drawn sizes, and the same tables give the same file. Each margin is stated once, with its reason, in anistage/budget/sizing.py.

The table below is from the `make sizing` run of 2026-12-21 at 08:03 (3 min 55 s) on the tables of the `make tables` run of 2026-12-20 at 22:41.

| Constraint | Value | Limit | Margin | Binding corner |
|---|---:|---:|---:|---|
| gain (dB) | 71.27 | ≥ 66 | 3 | ss_hot |
| phase margin (deg) | 80.1 | ≥ 60 | 5 | ff_cold |
| settling time to 0.05 % (ns) | 39.99 | ≤ 40 | half the error limit | ss_hot |
| noise (uVrms) | 128.3 | ≤ 150 | 20 | ff_hot |
| output low end (V) | 0.674 | ≤ 1.15 | 0.05 | ff_hot |
| output high end (V) | 2.277 | ≥ 2.15 | 0.05 | ss_hot |
| input pair headroom (V) | 1.774 | ≥ 0 | 100 mV in each device | ff_hot |
| tail headroom (V) | 0.247 | ≥ 0 | 100 mV in each device | ss_cold |
| branch over half the tail | 1.001 | ≥ 1 | none | tt |
| supply current (mA) | 1.084 | ≤ 2 | 0.2 | tt |

At their worst corners the static residue error is 0.067 %, the dynamic error 0.050 % and their sum 0.117 %. The feedback factor is 0.368 to 0.397 and the sampled kT/C noise 70 (ss_cold) to 108 uVrms (ff_hot). The sized groups of one half are listed below, with the tail shared. Cs and Cf are 9 units of 6 × 6 um each (681 fF nominal, σ(δC) of 0.037 %), the plate switches are 34.3 um and the summing-node switch 11.6 um a device, and vcmi is 1.65 V.

| Group | Device | W (um) | Fingers | L (um) | gm/ID at tt (1/V) | ID (uA) |
|---|---|---:|---:|---:|---:|---:|
| input pair | pfet_g5v0d10v5 | 307.5 | 31 | 0.5 | 14.5 | 188.7 |
| tail | pfet_g5v0d10v5 | 455.3 | 56 | 1.0 | 10.0 | 377.4 |
| nfet source | nfet_g5v0d10v5 | 143.5 | 14 | 1.99 | 5.4 | 377.6 |
| nfet cascode | nfet_g5v0d10v5 | 383.8 | 39 | 1.99 | 10.0 | 188.9 |
| pfet cascode | pfet_g5v0d10v5 | 62.0 | 7 | 1.0 | 5.0 | 188.9 |
| pfet source | pfet_g5v0d10v5 | 198.5 | 28 | 2.58 | 5.0 | 188.9 |

The supply current has risen from 0.84 mA of the sizing before the settle bench existed to 0.76 mA of OTA current and 0.33 mA of bias and ibias, 0.11 mA of it the four-finger vbn reference (Section 5.1). The branch now carries half the tail, and the travel of the settle bench's worst sequence is 1.6 steps rather than one. The optimiser starts from a point near this optimum, so that it converges in a few minutes. The optimum depends on the start (anistage:miss:sizing_local_optimum): from the generic start of the plan an earlier budget needed 9 min 28 s and found 0.96 mA, and a start at another design gave an OTA within 2 % of this one with 1.044 mA (`make sizing`, 2026-12-21 at 08:01).

### 5.1 Bias network and CMFB

The bias network (anistage/budget/bias.py) is sized from the same result, at tt. ibias (10 uA) runs in one long nfet finger, whose copies sink each branch. The pfet source and tail gates come from slices of those groups, each with its own cascode (a pcas slice, and an input-pair slice at vcmi), so that the slices' drains sit where the main devices' do. A slice is a whole number of the main device's own fingers, and each sink is matched to its slice within 1 %. The cascode gate levels come from 4 um diodes of the cascodes' type. vbn, the CMFB's reference level, comes from four nfet source fingers fed by eight tail fingers and eight pfet source fingers, the proportions of one half, so that vbn is the gate level that balances the half whatever the mirrors' errors. The finger counts of the nfet source, tail and pfet source are chosen to make that slice exact. The output common mode is off from vcmo by the reference's mismatch with the halves, whose largest share is the tail slice's current. With one finger it was 3.2 mV sigma over 30 samples at tt, and with four it is 1.7 mV (operating points of the loop bench's samples, 2026-12-21), so the reference is four fingers wide. The branches draw the currents below from vdda at tt.

| Branch | Current (uA) |
|---|---:|
| pfet source gate | 60 |
| tail gate | 60 |
| pfet cascode gate | 30 |
| nfet cascode gate | 60.7 |
| vbn reference | 107.9 |
| ibias | 10 |

The CMFB senses each output on C1 (4 units of 4 × 4 um, 138 fF) to the control node, which drives every nfet source finger. C2 (2 units) is charged to vcmo − vbn in phi1 and put across C1 in phi2. The CMFB gates are 0.5/0.5 um, because the charge that 2 um gates injected into 2-unit capacitors moved the output common mode by 36 to 65 mV. Where the settle bench reads, 40 ns into hold, the output common mode is still settling from a transient of the hold phase, about 4.5 mV at tt (anistage:miss:cm_accuracy). C1 against the control node's gate capacitance sets how fast the common-mode loop is. A C1 of 12 units was tried with the sizing of Section 7's first attempt: at tt the transient fell to 1.7 mV, but the common-mode margin fell to 52 to 60° and the stage settled to 0.172 % at ss_hot, against 0.077 % with 4 units in the same design, so C1 stays at 4 units.

### 5.2 Planted sizing changes

`make predictions` applies each planted change, a patch in tests/faults, to a copy of the project under build/predict, builds the copy with the narrowest make target (`make sizing` for ss_sized_from_ff, `make design` for half_input_pair) on the product's tables, and evaluates the changed design file with the product's evaluation (`python -m anistage.budget.sizing --evaluate FILE`) and the right tables. A patch that does not apply, or a copy whose build fails, stops it with a message. The table below is from the `make predictions` run of 2026-12-21 at 08:07 (6 min 0 s, beside other runs).

| Planted change | Least gain (dB) | Least PM (deg) | Largest settling error (%) | Largest noise (uVrms) | Rows crossed |
|---|---:|---:|---:|---:|---|
| ss_sized_from_ff | 71.35 (ss_hot) | 80.8 (ff_cold) | 0.103 (ss_hot) | 127.9 (ff_hot) | settling |
| half_input_pair | 69.98 (ss_hot) | 81.2 (ff_cold) | 0.074 (ss_hot) | 124.8 (ff_hot) | none |

ss_sized_from_ff is predicted to cross the settling row, and its fault entry fails that row. In the signoff run of 08:07 the settle bench on the schematic of the fault's copy gives 0.104 % at ss_hot against the budget's 0.103 %, so sign-off catches it, with 0.004 % to spare. The halved input pair crosses no row, so it stands as two listed misses, and on the schematic it keeps 71.6 dB of gain and settles to 0.088 % at ss_hot against the budget's 70.0 dB and 0.074 % (the same run). Halving the input pair at a fixed current raises its gm/ID and halves its gate capacitance, so the loop's crossover moves little. Both faults stay pending until the stage has a layout, because the settling row fails without them until then.

The budget takes the pfet input pair that the plan names as its default. An nfet input pair was not evaluated.

## 6. Schematics and benches

`make schematics` writes xschem schematics and symbols of every cell and bench with jinja2 from build/design/mdac15.json (anistage/schematic), netlists each signed-off cell with xschem in batch and the kit's xschemrc as its LVS reference (build/netlist), and netlists each bench as its deck (build/bench). The generated .sch and .sym files are committed under xschem/ and sign-off holds them equal to the built ones. The primitives of Section 2 keep their SPICE writer as their one schematic source.

Every analog finger is 7 to 15 um wide, inside the model bin that the tables hold, and the replicas of the bias network are slices of the main devices' own fingers. The benches are listed below. Each prints its figures as "name = value", and `signoff sim signoff/mdac15.toml BENCH --schematic --corner NAME --samples 0` runs one on the schematic.

| Bench | What it holds | Figures | Run time a corner |
|---|---|---|---|
| loop | the stage composed of its cells, a probe at the OTA output and one between the outputs and the sense pins, the next stage (a second mdac15 and 50 fF a side) sampling in hold and holding in phi1, 10 points a decade | ota_gain_db, phase_margin_deg, ugf_mhz, cm_phase_margin_deg, beta | 20 to 44 s |
| noise | the stage composed of its cells with the enables of digit 0, the next stage as its MiM capacitors | input_uvrms, sampled_uvrms, hold_uvrms, left_out_uvrms, and at tt tran_uvrms and tran_error_pct | 3 to 5 s, tt 8.8 min |
| supply | the whole mdac15 and the next stage in antiphase, DC input, swap toggling | ota_ma | 47 to 51 s |
| residue | the whole mdac15 and the next stage in antiphase, 18 inputs from −1.25 to 1.25 Vref in each swap state, the digit from thresholds at ±Vref/4 | swing_vpp, dc_pct, dg_pct, offset_mv, fit_rms_mv | 2.0 to 2.4 min |
| settle | the whole mdac15 and the next stage in antiphase, both full-scale signs in both swap states, each after the opposite residue, phi2 held 1 us | error_pct and the four cases | 65 to 71 s |
| startup | the whole mdac15 and the next stage, supplies, references and inputs ramped from 0 V in 100 ns with every node at 0 V, clocks running | cm_error_mv | 1.8 to 2.1 min |

- The loop is closed for DC alone through dc=1k, ac=1e15 resistors in series with a (vcmi − vcmo) source, and the CMFB node is held by a bench-only servo through the same kind of resistor. A bench whose output common mode is more than 10 mV from vcmo at its operating point stops with "operating point failed", as it does with the control node left floating (a test).
- The return ratio is taken from a voltage and a unit current injection at each break, with both the forward and the reverse coupling of the two sides, T = −(H·Zb + K·Za)/(Za + Zb). A test holds it to a two-port of known parts.
- noise.input_uvrms is the sampled kT/C, 2kT·C_total/(Cs + Cf)², from C_total and Cs + Cf measured at the summing node in phi1, plus the hold-phase .noise from 12.5 kHz to 10 GHz over the stage gain of 2. A fully-on nfet's negative thermal noise is left out and reported (left_out_uvrms). Where it is a transmission gate's, the pfet's part scaled by gn/gp stands in for it, which is 4kT·Ron of the whole gate. The next stage's own switches are not in the figure, because their noise is the next stage's.
- At tt the noise bench also holds 800 residues from a DC input with trrandom sources in place of the noise: the OTA's input-referred density from the .noise result at fdota's input pins, 4kT·Ron in series with each bottom plate, and 4kT·(Ron + 5 kΩ) in series with each summing-node switch. The bench resistor slows the sampling network to 10 ns, so that random steps of 2 ns carry its kT/C, which does not depend on the resistance. Half the spread of the held residues must agree with input_uvrms within 15 %, or input_uvrms is void.
- Every transient other than startup starts from an .ic on the CMFB nodes from the sizing and on the outputs at vcmo, and runs 10 warm-up periods of alternating full-scale residues. The supply bench voids its figure when the output common mode at the end of the last hold phase is more than 10 mV from vcmo, and the residue and settle benches when it is at any instant that they read.
- The residue and settle decks drive every clock, input and digit as a pwl source from one sequence of cycles, and the next stage takes the digit of this stage's ideal residue of the cycle before. They write the outputs with wrdata, and a script of the standard library (anistage/measure, run by sign-off after each run) reads them at the sampling instants, which the deck marks with a breakpoint. The residue is read 0.5 ns before phi2 falls. Its fit is the residue equation with an offset, r = a·(2x − D1·Vref) + b·N·(x − D1·Vref) + c, which is linear in a = 1 + δg, b = δC·(1 + δg) and c, by least squares over the inner half of the ideal outputs in both swap states. swing_vpp is twice the largest |r| up to which every sample stays within 1 mV of the fit.
- settle.error_pct is read at 40 ns after phi2 rises against the level 1 us after it, in the same cycle. The settle deck's largest time step is 2 ns, and `--at fine=1` halves it and reltol. The residue and startup decks read only settled levels and take 5 ns. `--at old_clocking=1` keeps the next stage sampling throughout, the clocking of the first benches. The supply, residue, settle and startup decks and the noise bench's static case set reltol to 1e-3 in place of the 1e-4 of sign-off's [spice] options, which about halves their run time. On the design of the `make sizing` run of 03:09 that moved settle.error_pct at ss_hot from 0.0554 to 0.0549 %, and the residue fit at tt by under 0.0006 % in δC, 0.0001 % in δg and 0.001 mV rms (ngspice runs of the sign-off decks with only reltol changed, 2026-12-21). On the design of 08:03 it moved the static case's spread at tt from 102.72 to 102.68 uVrms, 9.50 % from input_uvrms (the signoff run of 08:07 and the CI run of 09:57 on 4 cores). The loop bench moves its clocks from hold to phi1 with alter on the clock sources, where alterparam and reset would set up the kit's 400 devices again; that took 7 of 24 s a run, and the figures are the same to every printed digit at ss_hot with the next stage holding or sampling.

The run times are those of the CI run of commit 7d9facc on 4 cores that started on 2026-12-21 at 09:57, with up to four runs sharing them; the 30 samples took 11.5 min of loop runs and 31 min of settle runs in all. At tt the static case of that run holds half the spread of its 800 residues at 102.7 uVrms against input_uvrms of 113.5 uVrms, 9.5 % apart. It reads low by construction, by about 3 % of the sampled power that the 2 ns random steps cut and by the flicker noise that it cannot carry (anistage:miss:static_noise_bias).

The phi1 common-mode probe puts the next stage in hold, where only its open input gates and the comparators load the outputs. The loop bench run with `--at next_samples=1` puts it back in sampling, as the plan first had it. At ss_hot, where the two differ most, the common-mode crossover in phi1 is 46.2 MHz with the next stage holding and 12.4 MHz with it sampling, and the phase margin 78.3° against 87.7° (runs of 2026-12-21 that ended at 03:50 and 03:51, on the design of the `make sizing` run of 03:09).

## 7. Budget against simulation

The table below holds each figure of the sized design as the budget predicts it (`make sizing` of 2026-12-21 at 08:03) and as the schematic simulates it, in the signoff run of 08:07 (24 min on 8 cores). The budget's slew rate is the rate a side while both sides slew, and the simulated one is the steepest 2 ns of the settle bench's cases after the first 4 ns, which hold the charge sharing with the next stage. The budget's swing is four times the narrower of the output ends' distances from vcmo, with the headroom it keeps, and the residue sweep stops at 3 Vpp. The budget does not predict the common-mode loop.

| Corner | Gain (dB) | PM (deg) | UGF (MHz) | CM PM (deg) | Noise (uVrms) | Sampled kT/C (uVrms) | β | Current (mA) | Settling at 40 ns (%) | Slew a side (V/us) | Swing (Vpp) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.9 / 75.1 | 82.9 / 82.5 | 47.3 / 48.8 | — / 82.2 | 103.6 / 113.5 | 85.9 / 88.6 | 0.383 / 0.390 | 1.084 / 1.085 | 0.0052 / 0.0031 | 58.4 / 56.7 | 3.22 / 3.00 |
| ss_cold | 73.7 / 75.2 | 85.0 / 85.3 | 53.5 / 54.3 | — / 81.2 | 85.7 / 92.2 | 69.7 / 71.5 | 0.397 / 0.404 | 1.084 / 1.084 | 0.0025 / 0.0039 | 53.3 / 51.9 | 3.74 / 3.00 |
| ss_hot | 71.3 / 72.7 | 85.8 / 84.4 | 36.8 / 37.8 | — / 77.6 | 110.7 / 121.0 | 91.3 / 93.7 | 0.397 / 0.402 | 1.084 / 1.086 | 0.0498 / 0.0570 | 52.9 / 49.8 | 2.51 / 3.00 |
| ff_cold | 74.2 / 75.8 | 80.1 / 80.9 | 58.7 / 60.6 | — / 86.8 | 99.1 / 108.7 | 82.6 / 85.5 | 0.369 / 0.377 | 1.084 / 1.085 | 0.0004 / 0.0023 | 64.8 / 62.6 | 3.78 / 3.00 |
| ff_hot | 71.8 / 73.1 | 81.5 / 80.5 | 41.2 / 42.6 | — / 82.9 | 128.3 / 143.0 | 108.2 / 112.2 | 0.368 / 0.374 | 1.084 / 1.088 | 0.0131 / 0.0037 | 64.4 / 61.1 | 2.55 / 3.00 |

The time to settle within 0.05 % is given below, from the budget and from the settle bench's worst case at each corner, the last instant at which the error still reaches 0.05 %. The bench figures are from the sign-off decks of the same run with `fine=1` (half the time step and reltol, plain ngspice runs of 2026-12-21 at 08:44), because at the 2 ns step the waveform between the read instants carries a ripple of about 0.03 %, which moved this figure by up to 2.2 ns at the fast corners. The figure that sign-off reads at 40 ns moves by 0.0001 to 0.0046 % between the two steps.

| Corner | Budget (ns) | Schematic (ns) | Difference |
|---|---:|---:|---:|
| tt | 32.4 | 31.4 | +3.2 % |
| ss_cold | 31.0 | 32.6 | −4.8 % |
| ss_hot | 40.0 | 40.9 | −2.2 % |
| ff_cold | 27.0 | 25.1 | +7.7 % |
| ff_hot | 34.8 | 31.5 | +10.6 % |

At the binding corner, ss_hot, the budget's time is within 2.2 % of the simulation and its slew rate 6 % above it. At the fast corners the budget is 8 to 11 % slower than the simulation, past the 10 % it is held to at ff_hot (anistage:miss:settling_budget_ff). There the margin is 80 to 82°, and the closed loop's slowest pole lies 1.2 to 1.3 times above the crossover, so the budget's floor, the one-pole loop at the crossover, reads slow (a test holds the network's response to the closed-form two-pole loop). Settling from the network's own response alone was tried: the sizing then moved to 72 to 77° of margin and 0.87 mA, where the network read 0.049 % at ss_hot and the bench gave 0.077 % (and 0.172 % with the C1 of 12 units that the same run tried, Section 5.1), so the network's response is optimistic at lower margins. A second attempt kept the network's response and held the margin at 80° or more: the sizing gave 1.05 mA and the stage settled to 0.058 % at ss_hot, but the sizing widened the nfet source to gm/ID 6.7 from 5.4, and its gate capacitance on the CMFB node slowed the common-mode loop until the benches' 10 mV check failed at ss_cold and ff_hot (11.3 and 13.7 mV, signoff run of 08:53, stopped once its corners had run). The budget has no model of the common-mode loop, so the floor stays until it has one. The budget reads the gain 1.1 to 1.6 dB low, and the noise 7 to 10 % low, 10.3 % at ff_hot (anistage:miss:noise_budget_low). The other figures lie within 2° of phase margin, 4 % of unity-gain frequency, 4 % of sampled noise and 1 % of current.

The first settle runs missed by far more, and each miss was corrected at its cause. In the design, the output short opened with phi1, and the OTA ran open loop through the 2 ns gap before phi2 and drove its outputs 1 V the wrong way (0.168 % at ss_hot). The short now follows the complement of phi2. In the budget, the step left out the next stage's held charge, the slew rate took both sides at the weaker one's current, a mean of the two let the branch fall to a quarter of half the tail until the cascode cut off while slewing, and the pole models could not see the doublet that the next stage's summing-node switch forms with its capacitors. The budget now takes the travel with the held charge, the mean slew rate with the branch at no less than half the tail, and the step response of the nodal network itself, and the summing-node switch's resistance at vcmi.

The residue bench found that the summing-node switches, sized like the plate switches at 68.7 um, bent the residue by up to 4.3 mV from the fitted line. The channel charge of that switch divides between vcmi and the top plates as the plate switches' signal-dependent resistance lets it. Ideal summing-node switches or ideal plate switches took the bend away, and a switch of a seventh of the width left a straight line, so the summing-node switch is now sized for 0.75 ns at vcmi (11.6 um). The fit at every corner now leaves 0.14 to 0.17 mV rms, δC reads within 0.0003 % of zero and δg reads −0.082 to −0.141 % (signoff run of 08:07; the design of 03:09 gave the same to within 0.01 %).

The residue fit was held once to a second simulation, a copy of the stage with one more Cs unit a side (`make residue-check`, which ended 2026-12-21 at 03:22). There δC is 1/9 = 11.11 % to first order. The residue equation is first order in δC, and with swap high the feedback capacitor's ratio is 9/10 rather than 1 − 1/9, so the fit over both swap states gives the mean of 1/9 and 1/10, 10.556 %. The bench read dc_pct = 10.56 % with the right sign, and fit_rms_mv = 2.2, the second-order term that the equation leaves out at this mismatch.

On the design of 03:09, at ss_hot, the settle bench gave 0.0554 % with the next stage in antiphase and 0.0186 % with the next stage always sampling (`--at old_clocking=1`, signoff sim that ended at 03:18), so the held charge triples the error. The same run with reltol and the time step halved (`--at fine=1`, ended at 03:16) gave 0.0590 %, 0.0036 % away. On the current design the sign-off deck at ss_hot gives 0.0570 % (signoff run of 08:07) and 0.0573 % run alone, and with fine=1 0.0616 %, 0.0043 % away (ngspice runs of 08:24 and 08:44). Those runs, and every probe named in this file as an ngspice run, used plain ngspice without sign-off's .spiceinit, which sets ngbehavior=hsa among others; the 0.0003 % between 0.0570 and 0.0573 % is that difference.

Over 30 samples at tt (the signoff run of 08:07) the OTA gain is 74.6 to 75.7 dB and the stage settles to 0.0027 to 0.0053 %, every sample with a figure. Where the settle bench reads, the output common mode lies between −4.3 and +7.8 mV from vcmo over the samples and between −7.0 and +6.3 mV at the corners, against the benches' 10 mV check (anistage:miss:cm_accuracy). With the one-finger vbn reference one sample of 30 was 12.3 mV off and gave no figure (signoff run of 03:13). The startup bench ends 0.05 mV (ss_cold) and 2.84 mV (ff_hot) from vcmo.

## 8. CI times

.ci/run installs what it needs, builds the gm/ID tables, runs `make test` with `make sizing` beside it (the tests read only the tables, and the sizing runs on one thread), then `make -o sizing build` and `make signoff`, which together are `make` with the sizing just run, and prints signoff/pending. The steps below were timed on clean clones of commit 7d9facc with an empty HOME, in two CI runs that started together on 2026-12-21 at 09:57, one on 2 of this machine's 8 cores and one on 4 (taskset). Both ended in SIGNOFF OPEN.

| Step | 2 cores | 4 cores |
|---|---|---|
| Python environment and make tables | 5 min 40 s | 3 min 14 s |
| make test (274 tests and the guard-ring check) beside make sizing | 3 min 14 s | 3 min 20 s |
| make sizing after the tests ended | 2 min 7 s | 1 min 57 s |
| signoff spec (loop, noise, supply, residue and settle at five corners, 30 samples of loop and settle at tt, startup at ss_cold and ff_hot, the static noise case at tt) | 39 min 30 s | 20 min 43 s |
| signoff faults (guard_ring_removed, half_input_pair_gain and _settling, ss_sized_from_ff with its own sizing) | 9 min 28 s | 9 min 37 s |
| rest of make build, and what sign-off does outside spec and faults (its drc, pex, lvs, lef and rebuilt run beside spec) | 7 s | 7 s |
| Whole .ci/run | 60 min 7 s, 109 min of processor time | 38 min 58 s, 111 min of processor time |

On 2 cores the run took 7 s more than the 60 minutes that CI is allowed (anistage:miss:ci_two_cores). The two runs shared the machine for their first 39 minutes, and the 2-core run's tables took 5 min 40 s against 3 min 37 s in the 2-core run of commit e431f28 at 09:05, which ran beside a 6-core run for 34 minutes and took 65 min 14 s in all. The commit before those changes took 83 min 59 s on 2 cores (CI run of 03:53). The CI run of commit 2ed536f, which changed this file, the open-items list and a comment in the bench generator, took 24 min 16 s on all 8 cores alone (11:01) and ended in SIGNOFF OPEN. The transient decks and the static noise case now run at reltol 1e-3 (Section 6), the loop bench no longer sets up the circuit twice, and the sizing runs beside the tests. The plan's budget of 20 s for one settle transient does not hold for two full stages on the schematic: one settle run takes 45 to 70 s of processor time, and setting up the kit's 400 devices takes 7 to 9 s of every run, because each instance of the kit's thick-oxide devices costs about 17 ms to set up in ngspice.
