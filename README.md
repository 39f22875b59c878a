# anistage

anistage designs one stage of a pipelined ADC on the SKY130 open PDK: a fully differential, flip-over 1.5-bit MDAC with a folded-cascode OTA, switched-capacitor common-mode feedback and Cs/Cf swap switches for background calibration. It runs at 10 MS/s from 3.3 V. Every figure holds at 3.3 V on vdda and vddd. At a supply 10 % low the stage fails at ss_hot, where the OTA's gain at full-scale output falls below the 66 dB of the specification. It uses only the thick-oxide devices nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1. The stage is sized by gm/ID in Python, starting from its residue equation, drawn in klayout.db and judged after extraction over corners and mismatch.

## 1. Set-up

Two commands are the whole set-up. Both create the Python environment in .venv on first use.

| Command | Does |
|---|---|
| `make` | builds everything up to views (`make build`), then runs sign-off once |
| `make test` | runs pytest and the project's own layout checks: the guard ring on every built cell, the common centroid of the capacitor array, the skew of ctrl's enables and the balance of the OTA's and the stage's paired nets |

`make test` is `make unit`, the tests that read only the gm/ID tables, `make check-design`, which holds a fresh sizing to the committed design file (Section 5), and `make drawn`, the tests and checks that read the sized layouts and netlists, which it builds from the committed design file first. `make build` runs, in order, `make tables`, `make sizing`, `make schematics`, `make netlists`, `make layouts`, `make views` and `make merged`. `make design` writes the committed design file again from its own design without sizing, the narrowest build of a change to what the sizing writes, and `make design-file` replaces it with a fresh sizing. `make predictions` (Section 5.2) and `make residue-check` (Section 7) are not part of `make build` or CI, and each figure of theirs in this file names its run.

`make signoff` runs the stage's drawn checks through signoff/stage.toml, then the whole sign-off of the stage through signoff/mdac15.toml, whose verdict is the project's. The project needs `signoff`, the machine's sign-off command, on PATH, with the SKY130 PDK under `$PDK_ROOT` and Magic, Netgen, KLayout and ngspice. Sign-off judges the build against the locked specification in signoff/mdac15.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending, which CI prints.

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

The stage's own cells are generated as xschem schematics from the sizing result (Section 6), and the layout build draws the sized ones from the same file. They are listed below. Areas are from the signoff run of 2026-12-21 at 21:04 on the design of 2026-12-21 at 19:47, and fdota's from `signoff run signoff/mdac15.toml --only drc,lvs,pex,lef` of 2026-12-22 at 17:28 on the landed design of 16:49, where the other cells' areas are unchanged.

| Cell | Contents | Layout | Area (um²) |
|---|---|---|---:|
| tgplate | transmission gate of the plate switch size with its driver on vddd | drawn | 367.0 |
| tgtop | transmission gate of the summing-node switch size with its driver | drawn | 358.2 |
| tgcm | transmission gate of the CMFB switch size with its driver | drawn | 139.8 |
| platesw | five tgplate from one bottom plate to vin, out, vrefp, vrefn and vcm | drawn | 1786.4 |
| inv, nand2, nand3, nor2 | the logic gates of ctrl, nfet 1/0.5 um and pfet 2/0.5 um, series devices widened by the input count | drawn | 76.5, 143.2, 210.0, 162.5 |
| ctrl | static CMOS decode of phi2, swap, dp and dm into the eight phase-2 enables and the output short, dp = dm = 1 taken as 0 | drawn | 3804.0 |
| caparray | Cs and Cf of both halves and the dummy units, from cap_mim_m3_1 | drawn | 6031.8 |
| fdota | folded-cascode OTA with its bias network and switched-capacitor CMFB, pins sensep, sensen and cmfb | drawn | 40480 |
| mdac15 | the stage, at vrefp 2.15 V and vrefn 1.15 V (full scale ±1 V differential), vcm, vcmi and vcmo 1.65 V and 10 uA into ibias, the levels of every figure | drawn (Section 10) | 131,960 |

Sign-off's drawn checks took 25 s of drc, 7 s of lvs, 8 s of pex and 2 s of lef on all 14 drawn cells together in the signoff run of 21:04, and the planted fault cs_unit_missing was caught by lvs there (XCSP0 of 360 um² in the schematic against 324 um² in the layout). With fdota listed and extracted as capacitance, all 15 drawn cells took 60 s of drc, 27 s of lvs, 26 s of pex and 5 s of lef (the run of 2026-12-22 at 17:28, with other runs sharing the machine).

The switches share one parameter set with their schematics (anistage.cells.switch): nfet and pfet of the sized width in the sizing's fingers, and a driver of the larger of 1 um and a sixteenth of the switch width, its pfet twice as wide, at L = 0.5 um. The logic gates share theirs in the same way (anistage.cells.gate).

### 2.2 Switch and logic cells

The switch and logic cells are drawn from the same MOS and transmission-gate generators as the primitives, every device inside its own ring. Their devices have no end dummies, because nothing in them is matched, while the primitives and the OTA keep theirs. The places of the dummies stay empty, so that buses, gate bars and rings sit where they sit in a device with them. With dummies, the extracted ctrl held 240 devices for the schematic's 80, and the loop bench at ff_hot took 141 s with the extracted switch cells and ctrl against 21 s on the schematic (ngspice runs of the sign-off deck that ended at 20:42 on 2026-12-21, five at once). The switch and logic cells are also extracted as capacitance alone. Their wiring is short metal in series with switches of hundreds of ohms (the plate switch is sized for about 345 Ω at ss_cold), and their resistance extraction put about 15,000 resistors into ctrl alone, most of them in the tap-ring meshes. Without the dummies and with capacitance alone the loop bench at ff_hot takes 36 s against 16 s on the schematic, and the settle bench at ss_hot 52 s (signoff sim runs that ended at 20:50 and 20:52). Each finger is still a device of its own in Magic's netlist, where the schematic has one device of m fingers. `make merged` (part of `make build`) therefore takes Magic's extraction of these cells and makes each set of fingers that share their four nets, model and size one device with m and mult of their count and the mean of their diffusion areas (anistage/layout/merge.py), and the configuration names these netlists as the cells' extraction. Each merged device takes the name of the schematic device that it is, inside a subcircuit for each schematic instance of the cell, so that the noise bench reaches the switches' devices by the paths it uses on the schematic. Without that, every noise run failed on the renamed devices (signoff run of 21:04). They hold every capacitor of Magic's, and sign-off's lvs and pex pass on them. The loop bench at ff_hot then takes 19 s and gives the same gain, crossover and margins to six digits as the netlist of one device a finger (signoff sim that ended at 21:37).

Each logic gate has one column a input, nfet below and pfet above, and every input and y is a vertical met3 strap reaching the top edge. vss and vddd are met2 rails along the rings, which join when gates abut. ctrl places its 23 gates in one row in the schematic's order and routes them in a met2 channel above, where nets that don't overlap share a track, with its ports on met3 at the top edge.

The plate enables of Cs and Cf must change together. `make ctrl-skew` (part of `make test`) extracts ctrl with `signoff extract`, loads each plate enable with the en pins of two tgplate cells and short with one, drives phi2 with the benches' edges, and runs every state of swap and the digit at tt and ss_cold (anistage/measure/skew.py). For each state and phi2 edge it takes each switching enable's delay from phi2 at 50 % and fails when the slowest is more than 10 % later than the fastest, or when an enable switches that should not or is above half the supply where it should stay low. A spread is compared with the limit to 1e-6 percentage points, so that delays exactly 10 % apart pass. The worst spread is 4.58 % at tt and 4.53 % at ss_cold, both on the falling edge of phi2 with swap 0 and digit 0, where f_out follows in 0.962 ns and s_zero in 1.007 ns at tt (`make ctrl-skew`, 2026-12-21 20:52). The nand2 before f_out against the nand3 before s_zero sets the spread.

fdota is drawn by anistage/layout/ota.py and rows.py in interleaved rows, each in its own ring with a dummy at each end: the input pair in two rows with the halves swapped between them, the other groups as mirrored pairs of the two halves, the bias slices at the ends of the rows that they copy, and the CMFB's capacitors and tgcm switches below, with a met2 channel between them. signoff/mdac15.toml lists it, so CI runs sign-off's drc, lvs, pex and lef on it with the other cells, and the loop and noise benches simulate its extraction wherever sign-off takes the drawn cells (Section 8). Each CMFB capacitor is one MiM instance a unit. Its extracted wiring on outp and outn, foldp and foldn, and inp and inn agrees within 2 % between the halves (`make check-balance`, part of `make test`).

### 2.1 Capacitor array

caparray holds the four capacitors of the stage, Cs and Cf of each half, as square cap_mim_m3_1 units of the sized side (6 um) in one array with a ring of dummy units. The core has a multiple of four columns and as many rows as the 4N units need (N units a capacitor). Column pairs mirrored about the core's centre go to the halves p, n, n, p from the outside in, so that each half's units lie in columns of its own. Inside a half, each pair of units mirrored through the centre belongs to one capacitor, so the centroids of all four capacitors fall on the core's centre exactly. The pairs nearest the centre are used, outermost first, each for the capacitor with the smaller second moment so far. Pairs left over are dummies inside the core. The sizing rounds the unit count up to an even number, because an odd count leaves one pair split between Cs and Cf, whose centroids then stand about a pitch over N apart (the common-centroid check finds Cs and Cf of a 9-unit array 1.1 um apart in half p and 3.2 um in half n, and fails it). The generator takes 1 to 50 units a capacitor and refuses any other count.

Every unit is drawn alike. The bottom plate (met3 around the capm) has a met3 tab into the channel to its left, where a via2 lands it on one of three met2 tracks (vss, Cs and Cf of the column's half). The top plate of each active unit joins the met4 strap of its column through a column of via3. The straps of half p run up to a met4 bus above the array and those of half n down to one below, and every strap ends halfway across the gap past the last core row, so that each active unit sees the same strap. The bottom-plate tracks of half p leave at the top, under their own summing node's bus, and those of half n at the bottom, so that no wiring of one half's summing node crosses the other half's plates. Each dummy ties its capm to its own plate through one via3 on the capm, one beside it and a met4 link, and its plate goes to the vss track. Ports are labelled on the buses, topp and topn on met4 and csp, cfp, csn, cfn and vss on met3. The cell holds no transistor and no substrate tap, and its parasitics are extracted as capacitance alone.

The schematic draws one cap_mim_m3_1 instance a unit, the dummies with both plates on vss, so that Monte Carlo draws one mismatch sample a unit. The bench capmatch holds caparray alone, drives both summing nodes with 1 V of AC at 1 MHz and reads each capacitor from the current into its bottom plate. Its figures over 30 fixed-seed samples at tt are compared with the budget's σ(δC) below. A 30-sample estimate of σ lies within about ±26 % of the true value at 95 %, and every figure does. Before this change a capacitor of m units drew one sample for all its units, and its σ was √m too large. The CMFB capacitors of fdota are one instance a unit as well (Section 8.1). They were one instance of m units until fdota was listed, because with one a unit the noise run at tt, with the static case then in use, did not finish within 45 minutes in CI.

| σ(δC) = σ((Cs − Cf)/Cf) | half p | half n | Run |
|---|---:|---:|---|
| budget, √2 · 0.0047/√(10 · 36 um²) | 0.0350 % | 0.0350 % | `make sizing` of 19:47 |
| schematic, 30 samples | 0.0283 % | 0.0367 % | `signoff sim ... capmatch --corner tt --schematic --samples 30`, 2026-12-21 19:50 |
| extracted array, 30 samples | 0.0412 % | 0.0318 % | the same without `--schematic`, 19:50 |

The kit's model gives a unit ca·(w + dw)·(l + dw), with ca = 2 fF/um² and dw = 0.15 um at tt, so 75.65 fF for a 6 um unit and 756.5 fF for ten. A test (tests/test_mim.py) extracts the drawn array with `signoff extract` and holds each of Cs and Cf, its units at that value plus the wiring between its own two plates, within 2 % of the hand value. The extraction gives 770.6 to 770.7 fF, 1.9 % above it: Magic finds 14.1 to 14.2 fF of wiring between each capacitor's own plates, which raises Cs and Cf alike and leaves their ratio within 0.007 %.

The extracted array's wiring is set beside the budget's values below (`signoff extract` of 2026-12-21 19:50 on the layout of the design of 19:47, read by `python -m anistage.measure.extracted`). A summing node's wiring is what it sees of vss, the substrate and the other half, and a bottom plate's what it sees of everything but its own top plate. Both exceeded what the budget assumed, so the budget now takes them, per unit, on top of its own terms (anistage/budget/ota.py, ARRAY_TOP and ARRAY_PLATE), and the sizing was run again: the design of 19:47 draws 1.085 mA, where that of 15:24 drew 1.043 mA.

| Node | Extracted (fF) | Budget before | Budget now |
|---|---:|---|---|
| topp (summing node p) | 25.4 | 20 fF of summing-node wiring in all (WIRE_TOP) | WIRE_TOP for the route to the OTA, plus 2.6 fF a unit (26 fF) |
| topn (summing node n) | 22.3 | as for topp | as for topp |
| csp (Cs bottom plate, p) | 60.4 | none, the switches' junctions alone | the switches, plus 6.5 fF a unit (65 fF) |
| cfp (Cf bottom plate, p) | 53.4 | as for csp | as for csp |
| csn | 58.7 | as for csp | as for csp |
| cfn | 52.1 | as for csp | as for csp |

## 3. Layout checks

A removed guard ring is not seen by DRC, LVS or extraction, so the project has its own check. `make check-layout` runs it on every GDS in build/gds that holds a transistor (caparray holds none, and the check refuses a layout without one). It finds each thick-oxide transistor (poly over diffusion under hvi) and requires it to lie inside a hole of a closed tap region of the right type, and it prints every transistor that lacks one. The planted fault guard_ring_removed removes every layer of the ring of each driver pfet (tap, implant, contacts, li1 and met1) and takes the driver's source and the vddd pin to the switch pfet's ring, whose n-well the driver shares. The faulted layout passes the kit's DRC in KLayout and Magic and passes LVS (runs of 2026-12-20 on a patched copy, `signoff run signoff/mdac15.toml --only drc` and `--only lvs`), so only this check reports it, and sign-off requires this check to catch it.

`make check-centroid` checks the common centroid of caparray (anistage/checks/centroid.py). It traces the nets of the flattened layout with KLayout's LayoutToNetlist, with via3 split at the capm edge so that via3 on a capm joins the top plate to met4, and names them by the port labels of the top cell. Each capm is a unit, and its top and bottom nets give its capacitor (topp and csp give Cs of half p, vss and vss a dummy). The check prints each capacitor's unit count and centroid, and fails when a unit's plates make no capacitor of the array, when the four counts differ, when Cs and Cf of one half or the two halves have centroids more than 0.01 um apart, or when an active unit has no unit on one of its four sides. It also prints, without gating on them, the ratio error of Cs/Cf of each half and of half p against half n under a linear gradient of 1 % per 100 um in x and in y, and under a quadratic one of 1 % per (100 um)² from the array's centre. On the array of the design of 19:47 the linear figures are 0 ppm, and the quadratic ones 135 ppm (Cs/Cf of half p), 8 ppm (half n) and 187 ppm (half p against half n).

The planted fault cs_unit_missing leaves the first unit of Cs of half p out of the layout and keeps the schematic's ten, and sign-off requires LVS to fail on it. One missing unit of at most 50 is at least 2 %, past LVS's 1 %.

## 4. gm/ID tables

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at the corners tt, ss, ff, sf and fs, one ngspice process a corner on one thread each, and writes build/gmid/CORNER_DEVICE.npz with a MATLAB file a temperature in the layout that the gm/ID starter kit reads. tt is swept at 27 °C and the other corners at −40 and 125 °C. One finger of W = 10 um is swept at 22 lengths from 0.5 to 4 um, over VGS and VDS from 0 to 3.3 V in 25 mV and 100 mV steps and VSB of 0, 0.5 and 1 V. pfet voltages are stored as magnitudes. Every quantity is stored per um of width: id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cgb, cdd (with the drain junction of one whole strip), css (with the source junction), cds (the drain's charge per volt at the source) and the thermal and flicker noise densities of the drain current. Noise is swept at VSB = 0 on VDS steps of 0.3 V, interpolated linearly in VDS and repeated at every VSB, because a noise point costs as much as a dc sweep row. A third table a corner, CORNER_switch.npz, holds the on-conductance and drain capacitance of both devices as 0.5 um switches over the signal level. Tables are never committed.

The models of both devices are binned in L with edges at 0.6, 0.8, 1, 2 and 4 um, and id, gm and gds step by up to 16 %, 16 % and 21 % across an edge, so no interpolation across an edge can hold 2 %. The sweep therefore stores each edge from 0.6 to 2 um 0.1 nm short of it as well, and the look-ups fit a cubic spline of the logarithm of each quantity against 1/L through the lengths of one bin only, because the kit's bin parameters are linear in 1/L. Between the stored lengths this agrees with ngspice within 1.2 % in id and gm and 2.4 % in gds at every corner (gm/ID 3 to 20 1/V, VDS at least 0.1 V above vdsat), where linear interpolation over the earlier eleven lengths was off by up to 79 %, 78 % and 102 %. On the tables of 2026-12-20 the spline's worst errors between the stored lengths were 1.1 % in id, 1.0 % in gm and 2.3 % in gds. The tests hold 40 points at lengths between the stored ones, at ss −40 °C and ff 125 °C, to 2 % in id and gm and 5 % in gds against a direct ngspice operating point. The models are binned in W as well, and the tables hold fingers of the 7 to 15 um bin alone, so every analog finger of the design is drawn 7 to 15 um wide.

Between stored VSB the look-ups compare the curves at the same overdrive: each stored VSB's curve is read at VGS − vth(VSB) plus its own threshold, vth(VSB) being the polynomial through every stored VSB, and the two nearest are blended linearly. The noise, swept at VSB = 0 alone, is read there at the same overdrive. A cascode in moderate inversion at VSB = 0.3 V sits where linear blending at one VGS put id 30 to 120 % high, and the look-up now holds id, gm and gmb within 3 % of a direct operating point (tests at VSB = 0.325 V for both devices).

The look-ups in anistage.gmid.lookup interpolate any quantity at (L, VGS, VDS, VSB) at a stored temperature, and find VGS, ID/W, gm/gds, fT and every other quantity at a given gm/ID on the branch above the last gm/ID peak. A table point agrees with a separate ngspice operating point within 1 % in id, gm and gds, and the switch conductance with a direct current measurement, in the tests. Note that at high VDS the kit's pfet carries impact-ionisation current to its bulk (7 uA of 21 uA at ss, −40 °C, VSD 3 V, VBS 1 V) that the tables' id and gds leave out.

The look-ups are less exact in weak inversion. At about 10 pA on 10 um of the pfet at ss and −40 °C, with L and VSB on stored values and VGS and VDS halfway between stored steps, the look-up reads gds 18.9 and 20.5 % high at VDS = 0.1625 V, because it reads VDS linearly across steps of 0.1 V where gds falls by a factor of e every 20 mV. At VDS = 1.65 V the budget reads VGS 2.2 mV low, because it reads id linearly in VGS where id doubles every 25 mV (test_weak_inversion_look_ups_match_operating_point, a listed miss). The tables and look-ups of commit f7ef1ce read these points alike. At the landed design's own operating points the budget reads the gds of the nfet and pfet sources up to 27 and 29 % high for the same reason, which puts its gain on the low side (anistage:miss:gain_budget_low). Tables with VDS in 25 mV steps up to 0.5 V, and look-ups through a PCHIP of the logarithm of each positive quantity along VGS and VDS, hold these points within 0.001 % in id and gm and 0.007 % in gds, and the budget then reads the landed design's gain at ss_hot as 72.04 dB rather than 71.26 dB (branch lookup at commit 0a262c4, with its `make tables` of 2026-12-22 at 22:11). With them the sizing finds no design. Its three starts end near 1.169 mA of budget current, past the margins by hundredths once lengths and widths are put on the 10 nm grid (phase margin 74.95 against 75°, gain 68.99 against 69 dB, settling 40.03 against 40 ns), and the bias network finds no finger plan for their much wider nfet source. That change is therefore not merged (anistage:miss:weak_inversion_lookup).

The curves below are from `python -m anistage.gmid.lookup --curve tt DEVICE --l 1`, on the tables of the `make tables` run of 2026-12-20, which the run of 2026-12-21 repeats at VSB = 0, at 27 °C, L = 1 um, VDS = 1.65 V and VSB = 0.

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

The `make tables` run of 2026-12-21 at 13:45 on 8 cores took 54 s (tt 31 s, the other corners 51 to 53 s) and wrote 1.2 GB of tables. Note that the kit's nfet gives negative channel thermal noise in triode (VGS above 1.75 V, VDS below 0.7 V), which the sweep stores as simulated and reports.

## 5. Budget and sizing

The budget starts from the residue of the flip-over stage, r = [2x(1 + N·δC/2) − D1(1 + N·δC)·Vref](1 + δg), and maps it onto three quantities: the capacitor size (kT/C with the summing-node parasitic, and MiM mismatch read from the kit's models), the OTA gain (static error from the loop gain at 10 Hz) and the settling time. Noise adds the sampled kT/C to the hold-phase noise of every device in the signal path. Each plate switch's Ron·C is held to 0.3 ns at ss_cold and 2.15 V, which sizes the transmission gates. The summing-node switch is held to 0.75 ns with both capacitors at vcmi, where it sits. Its channel charge divides between vcmi and the top plates as the plate switches' signal-dependent resistance lets it, and a switch sized like the others bent the residue by up to 4 mV from the fitted line (Section 7).

The hold phase is evaluated as a small nodal network (anistage/budget/loop.py) rather than as a list of poles. Its summing, folding, output and pfet cascode source nodes carry the OTA's own wiring by um of the device widths on each node (0.255, 0.381, 0.369 and 0.681 fF/um) and each output 61 fF of CMFB sense wiring, from the half circuit of the drawn OTA's extraction (`make nodes`, Section 8.2). Every switch is its on-resistance, so the capacitor it feeds forms a pole-zero pair with it. The input pair's gate-drain capacitance couples the summing node to the folding node, whose swing multiplies it. The folding node keeps its own share of the signal current ahead of the cascode. Both cascodes sit on nodes of their own, the folding node and the pfet cascode's source node, each holding its cascode's source capacitance (css), and a swing of either node moves its cascode's channel charge, whose drain share (cds) reaches the output. Without that share the folding node's capacitance shunted its whole current above the node's pole. The network's transfer to the output then fell to a ninth of the bench's at 1.3 GHz, and the input pair's and the nfet source's noise read 14 % low. With it, the network's transfers match an AC injection in the bench within 5 % up to 1.3 GHz. The phase margin and crossover are read from the return ratio at the OTA's output pin, from one voltage and one current injection as the loop bench does.

Settling starts from the worst sequence of the settle bench. After the opposite full-scale residue the next stage's plates hold that residue, and as phi2 closes they share their charge with the output, so the output travels the full-scale step plus that share of it (held_share, about 0.6 of a step). The difference slews on the mean of the two sides' currents, (min(I_tail/2, I_branch) + I_tail/2)/2 per side into C_L, and the branch is held at no less than half the tail, so that the nfet cascode never cuts off while the stage slews. The linear part that follows is the step response of the nodal network itself, computed from its modes, which catches the doublet that the next stage's summing-node switch forms with its capacitors. Until the network held the cascodes' charge, the one-pole loop at the crossover stood as a floor under it, and that floor read the fast corners 11 to 14 % slower than the settle bench where the network alone read them within 2.5 % (Section 7). The cascode gate levels at each corner come from the bias diodes that the sizing corner designs, so the sources' headroom at the other corners is the bias network's, not an assumed 100 mV.

The hold-phase noise takes the drain noise of each device group (input pair, nfet source, nfet cascode, pfet cascode and pfet source, thermal and flicker from the tables at their own bias) and 4kT/Ron of each closed plate switch through its own transfer in the closed network to the voltage that the next stage holds, its bottom plates less its summing node, integrated from 12.5 kHz to 10 GHz as the noise bench integrates it. The next stage's switches and capacitors form a pole near 180 MHz at tt between the output and that voltage, which the integral thus takes in. A cascode's noise is degenerated below its node's pole and reaches the output through the node's capacitance above it, and the pfet source's noise passes its cascode with the pfet source node's own loss. The switches take their resistance at mid-scale, where the noise bench holds them. The tail's noise is common to both halves and leaves the differential output.

`make sizing` minimises the supply current with scipy's SLSQP over gm/ID and L of each device group, the tail and branch currents, the MiM unit count and vcmi, with every constraint evaluated at every corner from that corner's own tables. SLSQP finds a local optimum that depends on where it starts, so the sizing starts from a fixed list of three (the plan's generic start of gm/ID 10 and L = 1 um everywhere, a start of strong sources and a weak cascode, and one near an earlier optimum), each in a process of its own on one thread, prints each start's result and keeps the least current. Each group's L stays inside one model bin, because the models step at the bin edges. The unit count is sized as a real number first, then rounded up to an even number (Section 2.1) and the rest sized again, and lengths and finger widths are then put on the 10 nm grid. The result is written to build/design/mdac15.json, with the figures of the drawn sizes and each start's current. Each margin is stated once, with its reason, in anistage/budget/sizing.py.

The same tables give the same file only on the same numpy, scipy and processor type. On this machine a repeat of the landed sizing gave the file bit for bit, as did one on OpenBLAS's Zen kernels. With its Sandy Bridge or Nehalem kernels (OPENBLAS_CORETYPE), or with numpy's AVX2 paths switched off (NPY_DISABLE_CPU_FEATURES=X86_V3), every start ended just outside a margin (settling 40.02 ns against 40, gain 68.99 dB against 69, phase margin 74.96° against 75 with the Sandy Bridge kernels) and the sizing gave no design (runs of 2026-12-22 from 21:34 to 22:12). Every view is therefore built from the committed design/mdac15.json, the landed sizing's file, which names its generator and how it is regenerated: `make design-file` sizes afresh and copies build/design/mdac15.json over it. CI still runs the sizing, and `make check-design` holds the fresh file to the committed one. Every finger and unit count, device name and key must be equal, and every other sized value (widths, lengths, gm/ID, currents, capacitances, bias levels and vcmi) must lie within 1e-5 relative, or the check fails at the first key outside this. The file keeps six significant digits, so an arithmetic difference along the optimiser's own path can show as one unit in the sixth digit, up to 1e-5 of the value, while a sizing on another path moves far more or finds no design. The figures, constraints, each start's result and the table digests are not compared. A sizing that fails the check is a new design, which `make design-file` commits with the views built from it.

The table below is from the `make sizing` run of 2026-12-22 that ended at 16:49 (about 5 min on a loaded machine) on the tables of the `make tables` run of 15:59. It is the first to take the OTA's own wiring and the noise at the held voltage. Only the start of strong sources and a weak cascode meets every constraint, at 1.2957 mA of budget current. The generic start ends 0.05 ns past the settling limit at ss_hot and the near start 0.04 dB short of the gain margin there, so the sizing stops on both without a design.

| Constraint | Value | Limit | Margin | Binding corner |
|---|---:|---:|---:|---|
| gain (dB) | 71.26 | ≥ 66 | 3 | ss_hot |
| phase margin (deg) | 75.01 | ≥ 60 | 15 | ff_hot |
| settling time to 0.05 % (ns) | 39.99 | ≤ 40 | half the error limit | ss_hot |
| noise (uVrms) | 123.4 | ≤ 150 | 20 | ff_hot |
| output low end (V) | 0.632 | ≤ 1.15 | 0.05 | ff_hot |
| output high end (V) | 2.278 | ≥ 2.15 | 0.05 | ss_hot |
| input pair headroom (V) | 1.798 | ≥ 0 | 100 mV in each device | ff_hot |
| tail headroom (V) | 0.236 | ≥ 0 | 100 mV in each device | ss_cold |
| branch over half the tail | 1.001 | ≥ 1 | none | tt |
| supply current (mA) | 1.158 | ≤ 2 | 0.2 | tt |

At their worst corners the static residue error is 0.071 %, the dynamic error 0.050 % and their sum 0.120 %. The feedback factor is 0.356 to 0.387 and the sampled kT/C noise 68 (ss_cold) to 105 uVrms (ff_hot). The sized groups of one half are listed below, with the tail shared. Cs and Cf are 10 units of 6 × 6 um each (756 fF nominal, σ(δC) of 0.035 %), the plate switches are 38.2 um and the summing-node switch 12.9 um a device, and vcmi is 1.65 V.

| Group | Device | W (um) | Fingers | L (um) | gm/ID at tt (1/V) | ID (uA) |
|---|---|---:|---:|---:|---:|---:|
| input pair | pfet_g5v0d10v5 | 317.8 | 32 | 0.5 | 13.8 | 236.3 |
| tail | pfet_g5v0d10v5 | 571.5 | 52 | 1.0 | 10.0 | 472.6 |
| nfet source | nfet_g5v0d10v5 | 219.7 | 26 | 1.99 | 6.0 | 472.8 |
| nfet cascode | nfet_g5v0d10v5 | 914.5 | 92 | 1.99 | 15.3 | 236.5 |
| pfet cascode | pfet_g5v0d10v5 | 76.2 | 8 | 1.0 | 5.0 | 236.5 |
| pfet source | pfet_g5v0d10v5 | 195.0 | 26 | 2.0 | 5.1 | 236.5 |

The OTA's wiring costs current. The design of 2026-12-21 at 19:47, sized without it, drew 1.085 mA, and the wiring lowered its crossover by 12 to 15 % once drawn (Section 8). The phase margin binds at the 75° that the sizing keeps, because the settling time rests on the network's response alone, and the settle bench holds that response within 3 % at 75 to 81° but has not held it lower. The sources sit near the lower bound of gm/ID, 5 1/V, and the sizing prefers a wide nfet cascode at gm/ID 15.3 to a narrower one with more overdrive. The supply current is 0.95 mA in the OTA and 0.21 mA in the bias network and ibias. The sizing's objective takes the bias network at 0.35 mA, because the drawn network depends on finger counts, and the design file holds the drawn network's current.

### 5.1 Bias network and CMFB

The bias network (anistage/budget/bias.py) is sized from the same result, at tt. ibias (10 uA) runs in one long nfet finger, whose copies sink each branch. The pfet source and tail gates come from slices of those groups, each with its own cascode (a pcas slice, and an input-pair slice at vcmi), so that the slices' drains sit where the main devices' do. A slice is a whole number of the main device's own fingers, and each sink is matched to its slice within 1 %, either as whole reference fingers or as one sink of the width that the slice's current asks. Whole fingers alone made a finger current of 12.7 uA take 90 uA to match, and the network's current moved by 0.14 mA with the finger counts. The cascode gate levels come from 4 um diodes of the cascodes' type. vbn, the CMFB's reference level, comes from four nfet source fingers fed by eight tail fingers and eight pfet source fingers, the proportions of one half, so that vbn is the gate level that balances the half whatever the mirrors' errors. The finger counts of the nfet source, tail and pfet source are chosen to make that slice exact. The output common mode is off from vcmo by the reference's mismatch with the halves, whose largest share is the tail slice's current. With one finger it was 3.2 mV sigma over 30 samples at tt, and with four it is 1.7 mV (operating points of the loop bench's samples, 2026-12-21), so the reference is four fingers wide. The branches draw the currents below from vdda at tt.

| Branch | Current (uA) |
|---|---:|
| pfet source gate | 12.7 |
| tail gate | 12.7 |
| pfet cascode gate | 30 |
| nfet cascode gate | 63.5 |
| vbn reference | 101.6 |
| ibias | 10 |

The CMFB senses each output on C1 (6 units of 4 × 4 um, 207 fF) to the control node, which drives every nfet source finger. C2 (4 units) is charged to vcmo − vbn in phi1 and put across C1 in phi2, so that each period it refreshes C2/(C1 + C2), 40 %, of C1's error. A transient bench starts its control node at the nfet source's gate level at tt, which at the slow and fast corners puts the output common mode hundreds of mV off (360 and 520 mV at ss_cold and ff_hot in the first period, on the design of the sizing of 14:01), and with C1 of 4 and C2 of 2 units, a third refreshed a period, the common mode was still 10.6 and 11.8 mV off at ss_cold and ff_hot where the benches read (signoff run of 2026-12-21 at 14:09). The CMFB gates are 1/0.5 um. Gates of 0.5 um shared C2's charge slowly enough to leave a tail that cost the settle bench 0.025 % at ss_hot with C2 of 3 units, and gates of 2 um injected enough charge into 2-unit capacitors to move the output common mode by 36 to 65 mV. Where the benches read, 40 ns into hold, the output common mode is still settling from a transient of the hold phase (anistage:miss:cm_accuracy), and in phi1 it sits about 9.5 mV above its level at the end of hold at tt (anistage:miss:cm_phi1_offset). On the design of 08:03 the hold-phase transient was still about 4.5 mV at tt where the benches read. A C1 of 12 units, tried with the first attempt to retire the settling floor (Section 7.2), brought it to 1.7 mV, but the common-mode margin fell to 52 to 60° and the stage settled to 0.172 % at ss_hot, against 0.077 % with 4 units. Ten variants of C1, C2, the gates and the share of the nfet source on the control node were compared on one design (settle bench at ss_cold, ff_hot and tt, probes of 14:15 to 14:35 on the design of the sizing of 14:01), and the sizing does not choose them, because the budget has no model of the common-mode loop.

### 5.2 Planted sizing changes

`make predictions` applies each planted change, a patch in tests/faults, to a copy of the project under build/predict, builds the copy with the narrowest make target on the product's tables (`make sizing` for ss_sized_from_ff, which writes the copy's own sizing, and `make design` for half_input_pair, which writes the copy's committed design file again), and evaluates the changed design file with the product's evaluation (`python -m anistage.budget.sizing --evaluate FILE`) and the right tables. A patch that does not apply, or a copy whose build fails, stops it with a message. Sign-off builds half_input_pair with `make design` as well, and ss_sized_from_ff with `make sizing design-file`, so that the fault's own sizing becomes the design file of its copy and every view that its benches simulate. The table below is from the `make predictions` run of 2026-12-21 that ended at 23:17, on the design of 19:47.

| Planted change | Least gain (dB) | Least PM (deg) | Largest settling error (%) | Largest noise (uVrms) | Rows crossed |
|---|---:|---:|---:|---:|---|
| ss_sized_from_ff | 71.52 (ss_hot) | 75.2 (ff_hot) | 0.110 (ss_hot) | 123.1 (ff_hot) | settling |
| half_input_pair | 69.78 (ss_hot) | 76.2 (ff_hot) | 0.105 (ss_hot) | 128.1 (ff_hot) | settling |

Both are predicted to cross the settling row, and their fault entries fail that row's schematic item. The settle bench, with the drawn switch cells, ctrl and array extracted, gives 0.0861 % (ss_sized_from_ff) and 0.0822 % (half_input_pair) at ss_hot on the faults' copies (signoff sims of 22:43 and 22:41), inside the 0.1 % row, so sign-off catches neither. The budget reads the unchanged design's error at ss_hot 0.0499 % against the bench's 0.0403 %, and the faults' errors high in the same way. On the design of 15:24 both were predicted to cross the row (0.112 % for ss_sized_from_ff and 0.105 % for half_input_pair at ss_hot) and were caught (0.130 and 0.129 %, signoff run of 15:24), and the halved pair, predicted at 69.8 dB, kept 71.3 dB on the schematic. Both faults stand as pending rows with these figures, and no design is made slower to catch them. The halved input pair is predicted to keep 69.78 dB of gain at ss_hot, above the 66 dB row that half_input_pair_gain names (anistage:miss:half_input_pair_gain_prediction).

The budget takes the pfet input pair that the plan names as its default. An nfet input pair was not evaluated.

## 6. Schematics and benches

`make schematics` writes xschem schematics and symbols of every cell and bench with jinja2 from the committed design file, design/mdac15.json (anistage/schematic), netlists each signed-off cell with xschem in batch and the kit's xschemrc as its LVS reference (build/netlist), and netlists each bench as its deck (build/bench). The generated .sch and .sym files are committed under xschem/ and sign-off holds them equal to the built ones. The primitives of Section 2 keep their SPICE writer as their one schematic source.

Every analog finger is 7 to 15 um wide, inside the model bin that the tables hold, and the replicas of the bias network are slices of the main devices' own fingers. The benches are listed below. Each prints its figures as "name = value", and `signoff sim signoff/mdac15.toml BENCH --schematic --corner NAME --samples 0` runs one on the schematic.

| Bench | What it holds | Figures | Run time a corner |
|---|---|---|---|
| loop | the stage composed of its cells, a probe at the OTA output and one between the outputs and the sense pins, the next stage (a second mdac15 and 50 fF a side) sampling in hold and holding in phi1, 10 points a decade | ota_gain_db, phase_margin_deg, ugf_mhz, cm_phase_margin_deg, beta | 8 to 14 s |
| noise | the stage composed of its cells with the enables of digit 0, the loop bench's probe at the OTA output, and the loop bench's next stage, sampling in hold and antiphase in the static case, run by its command (anistage/measure/noise.py) | input_uvrms, sampled_uvrms, hold_uvrms, hold_GROUP_uv2 of each device group, and the same at the OTA's pins (input_pins_uvrms, pins_uvrms, pins_GROUP_uv2), held_h2, left_out_uvrms, unlisted_uv2, load_uvrms, loop_ugf_mhz, loop_pm_deg, and at tt the static case's densities, tran_uvrms and tran_error_pct | see Section 8.5 |
| supply | the whole mdac15 and the next stage in antiphase, DC input, swap toggling | ota_ma | 19 to 24 s |
| residue | the whole mdac15 and the next stage in antiphase, 18 inputs from −1.25 to 1.25 Vref in each swap state, the digit from thresholds at ±Vref/4, phi2 a whole period | swing_vpp, dc_pct, dg_pct, offset_mv, fit_rms_mv | 49 to 61 s |
| settle | the whole mdac15 and the next stage in antiphase, both full-scale signs in both swap states, each after the opposite residue, phi2 held 1.01 us | error_pct and the four cases, time_ns, slew_vus | 32 to 42 s |
| startup | the whole mdac15 and the next stage, supplies, references and inputs ramped from 0 V in 100 ns with every node at 0 V, clocks running | cm_error_mv | 51 to 53 s |

- The loop is closed for DC alone through dc=1k, ac=1e15 resistors in series with a (vcmi − vcmo) source, and the CMFB node is held by a bench-only servo through the same kind of resistor. A bench whose output common mode is more than 10 mV from vcmo at its operating point stops with "operating point failed", as it does with the control node left floating (a test).
- The return ratio is taken from a voltage and a unit current injection at each break, with both the forward and the reverse coupling of the two sides, T = −(H·Zb + K·Za)/(Za + Zb). A test holds it to a two-port of known parts.
- noise.input_uvrms is the sampled kT/C, 2kT·C_total/(Cs + Cf)², from C_total and Cs + Cf measured at the summing node in phi1, plus the hold-phase .noise from 12.5 kHz to 10 GHz over the stage gain of 2. The hold-phase noise is read where the next stage holds it, the mean of its Cs and Cf bottom plates less its summing node on each half, p less n, through noiseless controlled sources. The same analysis at the OTA's output pins gives input_pins_uvrms, which no row judges. The next stage's devices take part in the analysis and are left out of the figure (load_uvrms reports them). A fully-on nfet's negative thermal noise is left out and reported (left_out_uvrms). Where it is a transmission gate's, the pfet's part scaled by gn/gp stands in for it, which is 4kT·Ron of the whole gate. The bench prints the hold-phase noise of each device group of this stage, input-referred, and what no listed device gives (unlisted_uv2, within 1e-8 uV² of zero at every corner on the schematic and within 0.7 uV² with the extracted OTA, whose end dummies are devices that no group lists). Its probe gives the crossover and margin of its own loop, which equal the loop bench's to five digits at every corner.
- held_h2 is |H|² from the pins to the held voltage at 300 MHz by .ac. A test holds it within 10 % of the value from the next stage at its operating point, its Cs + Cf driven through half a plate switch's resistance and its summing node held by its top-plate switch in parallel with the node's own capacitance, 1/|1 + jωCp(R_plate/2 + R_top/(1 + jωR_top·(C_total − Cp)))|². On the schematic OTA that gives 0.283 against 0.272 by .ac at tt and lies 2.4 to 5.1 % above the .ac value at every corner (signoff sim of build/study_sch.toml that started at 16:56, Section 8.3). Without the summing node's capacitance the one-pole value lies 12 to 26 % above it, because that capacitance turns part of the top switch's drop into phase.
- At tt the bench's command also runs the static case: both stages in antiphase from a DC input for 35 periods, in 8 runs side by side on the machine's cores, each on one thread with its own seed and folder. A random current steps every 2 ns across each of the five device groups of each half (input pair, nfet source, nfet cascode, pfet cascode and pfet source), at the group's thermal density at the held voltage at 12.5 MHz over the current's own transfer there, and σ² = S/(2·step) of a level held for one step. A random voltage of 4kT·Ron sits in series with each bottom plate, and one of 4kT·(Ron + 5 kΩ) in series with each summing-node switch, whose bench resistor slows the sampling network to about 10 ns so that the steps carry its kT/C, which does not depend on the resistance. The next stage's differential output is read 40 ns into its hold after each of the last 25 periods and divided by the gains of both stages, 4. The spread of the 200 values about each run's own mean must agree with input_uvrms within 15 %, or input_uvrms reads "failed". A test holds σ² = S/(2·step) to kT/C through an RC in a second simulation, for a random voltage and for a current of 1 A/V of one.
- The step was chosen from the held voltage's .noise spectrum at tt, which the sinc² of a held step weights to 83 % of the hold-phase power at 2 ns and 91 % at 1 ns, 1.9 and 1.0 % of the input-referred figure, while a period costs about 2.4 s of processor time at 2 ns and 4.8 s at 1 ns (1.1 s without random steps). With 8 seeds of 25 reads each on the extracted OTA, 2 ns read 98.30 and 1 ns 89.60 uVrms against the .noise figure of 98.81 uVrms (static runs of 2026-12-22 that started at 17:04). Their difference is 1.9 times the spread of about 5 % that 200 reads leave on each.
- Every transient other than startup starts from an .ic on the CMFB nodes from the sizing and on the outputs at vcmo, and runs 10 warm-up periods of alternating full-scale residues. The supply bench voids its figure when the output common mode in the last hold phase is more than 10 mV from vcmo, and the residue and settle benches when it is at any instant that they read.
- The residue and settle decks drive every clock, input and digit as a pwl source from one sequence of cycles, and the next stage takes the digit of this stage's ideal residue of the cycle before. They write the outputs with wrdata, and a script of the standard library (anistage/measure, run by sign-off after each run) reads them at the read instants, which the deck marks with breakpoints. Every read instant of the residue and settle benches lies at least 5 ns from every edge of every clock, input and digit of both stages, and the generator refuses a sequence that breaks this (a test just inside and outside 5 ns on either side of an edge). The supply and startup benches read the common mode 30 to 41 ns after the last phi2 rises, 5.5 ns before the next stage's phi1e falls.
- The residue is read 90 ns after phi2 rises, in cycles whose phi2 lasts 97.5 ns, where the settle bench's waveforms lie within 1 uV of their final values. Its fit is the residue equation with an offset, r = a·(2x − D1·Vref) + b·N·(x − D1·Vref) + c, which is linear in a = 1 + δg, b = δC·(1 + δg) and c, by least squares over the inner half of the ideal outputs in both swap states. swing_vpp is twice the largest |r| up to which every sample stays within 1 mV of the fit.
- settle.error_pct is read at 40 ns after phi2 rises against the level 1 us after it, in the same cycle, whose phi2 lasts 1.01 us so that the final read lies 9 ns before the next stage's phi1e falls. time_ns is the last instant up to 50 ns after phi2 rises at which the error of a case still reaches 0.05 %, the worst case's, and slew_vus the steepest change a side over 2 ns from 4 ns after phi2 rises, the weakest case's. The trapezoidal rule over-damps a decay by about (h/τ)³/12 a step, so the figure read low at a coarse step (0.0532 % at a 2 ns step everywhere against 0.0582 % at 0.25 ns, at ss_hot on the design of 13:16). The settle deck therefore forces steps of at most 0.25 ns with breakpoints from 5 ns before phi2 rises to 50 ns after it in each measured case, and takes at most 5 ns elsewhere. `--at fine=1` halves both steps and reltol. `--at old_clocking=1` keeps the next stage sampling throughout, the clocking of the first benches. The residue and startup decks read only settled levels and take 5 ns. The supply, residue, settle and startup decks and the noise bench's static case set reltol to 1e-3 in place of the 1e-4 of sign-off's [spice] options, which halves their run time. Before the settle deck's fine steps, halving reltol and the step moved settle.error_pct at ss_hot from 0.0554 to 0.0590 % at 1e-4 (design of 03:09, signoff sim that ended 2026-12-21 at 03:16) and from 0.0573 to 0.0616 % at 1e-3 (design of 08:03, ngspice runs of the sign-off deck at 08:24 and 08:44), 0.0036 and 0.0043 % apart.

Two limits of ngspice-45 shaped the static case. A random current source (trrandom on an I element) steps only while a random voltage source steps too, and then stops stepping partway through a run, so each group's current is 1 A/V of a random voltage of its own. And a deck keeps its first .option seed, which sign-off's header sets, so the command writes each run a copy of the header with that run's seed.

The run times are those of the signoff run of 2026-12-21 at 15:24 on 8 cores, with eight runs sharing them. The 30 samples took 4.7 min of loop runs and 19.0 min of settle runs in all. Before the settle bench's windows, in the signoff run of 13:17 on the design of 13:16, a settle run took 30 to 36 s at the corners, a residue run 71 to 95 s, and the noise run at tt 6.3 min without the next stage.

The phi1 common-mode probe puts the next stage in hold, where only its open input gates and the comparators load the outputs. The loop bench run with `--at next_samples=1` puts it back in sampling, as the plan first had it. At ss_hot, where the two differ most, the common-mode crossover in phi1 is 46.2 MHz with the next stage holding and 12.4 MHz with it sampling, and the phase margin 78.3° against 87.7° (runs of 2026-12-21 that ended at 03:50 and 03:51, on the design of the `make sizing` run of 03:09).

## 7. Budget against simulation

The table below holds each figure of the design of 2026-12-21 at 19:47, the last whose every figure was set beside the budget, as the budget predicted it and as the benches simulated it, with the drawn switch cells, ctrl and caparray extracted and fdota on its schematic, in the CI run of 22:44 on commit 2f9b9f4. The budget's slew rate is the rate a side while both sides slew, and the simulated one is the settle bench's slew_vus. The budget's swing is four times the narrower of the output ends' distances from vcmo, with the headroom it keeps, and the residue sweep stops at 3 Vpp. The budget does not predict the common-mode loop.

| Corner | Gain (dB) | PM (deg) | UGF (MHz) | CM PM (deg) | Noise (uVrms) | Sampled kT/C (uVrms) | β | Current (mA) | Settling at 40 ns (%) | Slew a side (V/us) | Swing (Vpp) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.9 / 75.1 | 77.3 / 77.4 | 42.8 / 42.1 | — / 74.1 | 105.1 / 106.1 | 81.2 / 82.6 | 0.394 / 0.398 | 1.085 / 1.089 | 0.0023 / 0.0031 | 51.6 / 54.3 | 3.21 / 3.00 |
| ss_cold | 73.1 / 75.2 | 80.4 / 80.3 | 47.6 / 46.8 | — / 73.3 | 87.6 / 88.4 | 66.0 / 66.9 | 0.407 / 0.411 | 1.085 / 1.089 | 0.0045 / 0.0049 | 47.3 / 51.1 | 3.73 / 3.00 |
| ss_hot | 71.3 / 72.8 | 79.0 / 79.1 | 33.1 / 32.9 | — / 69.2 | 113.7 / 115.0 | 86.3 / 87.7 | 0.405 / 0.409 | 1.085 / 1.092 | 0.0499 / 0.0403 | 46.9 / 47.9 | 2.49 / 3.00 |
| ff_cold | 73.7 / 75.8 | 75.9 / 76.3 | 53.3 / 51.6 | — / 79.6 | 99.4 / 99.7 | 78.1 / 79.5 | 0.381 / 0.386 | 1.085 / 1.086 | 0.0000 / 0.0018 | 56.9 / 61.5 | 3.77 / 3.00 |
| ff_hot | 71.8 / 73.2 | 75.0 / 75.3 | 37.1 / 36.6 | — / 75.0 | 129.9 / 130.8 | 102.2 / 104.3 | 0.379 / 0.384 | 1.085 / 1.091 | 0.0017 / 0.0022 | 56.4 / 57.4 | 2.54 / 3.00 |

The time to settle within 0.05 % is given below, from the budget and from the settle bench's time_ns, the last instant at which the worst case's error still reaches 0.05 %, from the same run.

| Corner | Budget (ns) | Simulated (ns) | Difference |
|---|---:|---:|---:|
| tt | 31.07 | 29.68 | +4.7 % |
| ss_cold | 32.67 | 31.80 | +2.7 % |
| ss_hot | 39.99 | 39.10 | +2.3 % |
| ff_cold | 24.98 | 23.48 | +6.4 % |
| ff_hot | 30.30 | 27.98 | +8.3 % |

With the array's wiring in the budget, the budget now reads the settling time 2.3 to 8.3 % slower than the benches, on the safe side, where on the design of 15:24 and the schematic it read it within 3 %, a little fast. At ss_hot that is an error of 0.0499 % against 0.0403 % at 40 ns. The budget's phase margin lies within 0.4° and its crossover within 3.5 % of the loop bench's, β within 1.3 %, the sampled kT/C within 2 % and the input-referred noise within 1.1 %. The budget reads the gain 1.2 to 2.1 dB low (anistage:miss:gain_budget_low). At tt the static case holds half the spread of its 800 residues at 94.8 uVrms against the .noise figure of 106.1 uVrms, 10.6 % apart and inside its 15 %, an agreement that did not rest on carrying the cascodes' noise. Over 30 samples at tt the OTA gain is 74.22 to 76.28 dB and the stage settles to 0.0029 to 0.0055 %. The startup bench ends 1.01 mV (ss_cold) and 2.42 mV (ff_hot) from vcmo.

The hold-phase noise of each device group of that design is given below at tt and ff_hot, input-referred in uV², from the budget and from the noise bench's breakdown in the same run, both then read at the OTA's pins. rest is every other device of the stage (bias, CMFB, tail, open switches), which the budget leaves out.

| Group | tt budget | tt bench | ff_hot budget | ff_hot bench |
|---|---:|---:|---:|---:|
| input pair | 720 | 701 | 1095 | 1053 |
| nfet source | 1366 | 1338 | 1983 | 1920 |
| nfet cascode | 1493 | 1601 | 2075 | 2108 |
| pfet cascode | 53 | 57 | 78 | 81 |
| pfet source | 371 | 341 | 608 | 542 |
| plate switches | 441 | 364 | 593 | 500 |
| rest | — | 18 | — | 26 |

### 7.1 Noise at the held voltage

The table below holds the input-referred noise of the landed design (`make sizing` of 2026-12-22 at 16:49) as the budget predicts it and as the noise bench reads it at the held voltage, with the schematic OTA and with the extracted one, and the bench's figure at the OTA's pins beside it (signoff sims of build/study_sch.toml and signoff/mdac15.toml that started between 16:53 and 16:56, Section 8.3). |H|² is the transfer from the pins to the held voltage at 300 MHz.

| Corner | Budget (uVrms) | Bench, schematic OTA (uVrms) | Bench, extracted OTA (uVrms) | Budget against both | At the pins, schematic OTA (uVrms) | Sampled kT/C, budget / bench (uVrms) | Hold phase, budget / bench (uVrms) | \|H\|² at 300 MHz |
|---|---:|---:|---:|---|---:|---|---|---:|
| tt | 98.10 | 97.97 | 98.81 | +0.1 % / −0.7 % | 107.91 | 83.46 / 83.29 | 51.55 / 51.59 | 0.272 |
| ss_cold | 79.60 | 79.24 | 79.94 | +0.5 % / −0.4 % | 89.91 | 67.57 / 67.38 | 42.07 / 41.69 | 0.223 |
| ss_hot | 103.89 | 103.77 | 104.68 | +0.1 % / −0.8 % | 117.14 | 88.42 / 88.29 | 54.56 / 54.53 | 0.144 |
| ff_cold | 94.65 | 94.41 | 95.22 | +0.3 % / −0.6 % | 101.41 | 80.52 / 80.27 | 49.76 / 49.70 | 0.475 |
| ff_hot | 123.40 | 123.39 | 124.49 | +0.0 % / −0.9 % | 133.16 | 105.36 / 105.25 | 64.23 / 64.41 | 0.291 |

The next stage's sampling pole takes 7 to 12 % off the input-referred figure, and the budget, which integrates the noise to the same held voltage of its network, lies within 0.5 % of the schematic's figure and 0.9 % of the extracted OTA's at every corner. The hold-phase noise of each device group is given below at tt and ff_hot at the held voltage, input-referred in uV², from the budget and from the noise bench on the schematic OTA in the same runs. rest is every other device of the stage (bias, CMFB, tail, open switches), which the budget leaves out.

| Group | tt budget | tt bench | ff_hot budget | ff_hot bench |
|---|---:|---:|---:|---:|
| input pair | 566 | 566 | 892 | 888 |
| nfet source | 1247 | 1247 | 1864 | 1883 |
| nfet cascode | 408 | 444 | 682 | 734 |
| pfet cascode | 9 | 6 | 17 | 11 |
| pfet source | 276 | 265 | 474 | 448 |
| plate switches | 151 | 127 | 196 | 175 |
| rest | — | 7 | — | 11 |

At the held voltage the nfet cascode's noise is a sixth of the hold-phase power, where at the pins it was near a third, because it reaches the output above the folding node's pole, which the next stage's pole cuts. The budget reads the nfet cascode 7 to 8 % low and the plate switches 12 to 19 % high, and the two nearly cancel.

On the extracted OTA at tt the static case reads 98.30 uVrms from 200 values against the .noise figure of 98.81 uVrms, 0.5 % apart and inside its 15 % (signoff sim of signoff/mdac15.toml that started at 17:14, whose 8 runs read 40 values each, the first 25 of which are the case that CI runs). All 320 values give 96.50 uVrms, 2.3 % apart. On the schematic OTA the case reads 99.71 against 97.97 uVrms (signoff sim that started at 17:25).

### 7.2 Earlier designs

The paragraphs below are from earlier runs on earlier designs, each named.

On the design of the `make sizing` run of 2026-12-20 at 23:22 (signoff sims of 23:28 and 23:30 on the schematic) the budget read the gain 0.3 dB high to 1.0 dB low, the supply bench ended 0 to 6 mV from vcmo at every corner, and the noise bench left out 1 to 8 uVrms (left_out_uvrms).

The design of 15:24 drew 0.81 mA in the OTA and 1.043 mA in all. Its generic and near starts gave 1.1626 mA of budget current and the third 1.2229 mA. The sizing printed a static residue error of 0.065 %, a dynamic error of 0.050 % and a sum of 0.115 % at their worst corners, and a static error of 0.049 to 0.065 % over the corners, which the residue fit's δg of −0.074 to −0.108 % exceeds, because the fit takes every gain error and not only the OTA's.

On the design of 15:24, in the signoff run of 15:24 on the schematic, the budget read the settling time within 3 % of the simulation at every corner, a little fast, and its slew rate within 4 %. At ss_hot the last 2.7 % of time was a 29 % larger error at 40 ns (0.0642 against 0.0499 %), inside the 0.1 % row. The budget's phase margin lay within 0.4° and its crossover within 2 % of the loop bench's, β within 1.3 %, the sampled kT/C within 3 % and the input-referred noise within 2.2 % (129.9 against 132.4 uVrms at ff_hot). The loop bench gave a common-mode margin of 67.7 to 77.3°. The budget read the gain 1.2 to 2.2 dB low, with the nfet cascode at gm/ID 15.8. On the design of 13:16 the look-up's blend of two stored VSB at one VGS had taken the nfet cascode's gm + gmb 19 % low at tt and the gain 1.0 to 1.3 dB low, and the look-up at the same overdrive (Section 4) brought the gain to 0.3 to 0.4 dB below the loop bench.

Until the network held the cascodes' charge, the budget's settling rested on the one-pole loop at the crossover as a floor. On the design of the sizing of 14:49, sized with that floor at 80 to 86° of margin, the floor read the fast corners 10.6 and 13.8 % slower than the settle bench (26.76 and 34.40 ns against 24.19 and 30.24 ns), while the network's own response read every corner within 2.5 % (signoff run of 14:55). Two earlier attempts to retire the floor, on a network without the cascodes' charge, failed. The first moved the sizing to 72 to 77° and 0.87 mA, where the network read 0.049 % at ss_hot and the bench 0.077 % (0.172 % with a C1 of 12 units, Section 5.1). The second held the margin at 80° and settled to 0.058 % at ss_hot at 1.05 mA, but widened the nfet source, whose gate load slowed the common-mode loop until the benches' 10 mV check failed at ss_cold and ff_hot. On the design of 08:03 the simulated slew rate was 3 to 6 % below the budget's. The floor is now gone and the margin kept at 75°, where the network holds within 3 %.

On the design of 15:24 the budget's hold-phase noise lay 3.1 % (tt, 4600 against 4747 uV²) and 1.2 % (ff_hot) below the bench's and within 3.5 % at every corner, and by group the input pair and the nfet source agreed within 1 %, the cascodes read 7 to 11 % low and the plate switches 16 to 19 % high.

The first settle runs missed by far more, and each miss was corrected at its cause. In the design, the output short opened with phi1, and the OTA ran open loop through the 2 ns gap before phi2 and drove its outputs 1 V the wrong way (0.168 % at ss_hot). The short now follows the complement of phi2, after which the same design settled to 0.094 %. In the budget, the step left out the next stage's held charge, the slew rate took both sides at the weaker one's current, a mean of the two let the branch fall to a quarter of half the tail until the cascode cut off while slewing, and the pole models could not see the doublet that the next stage's summing-node switch forms with its capacitors. The budget now takes the travel with the held charge, the mean slew rate with the branch at no less than half the tail, the step response of the nodal network itself, and the summing-node switch's resistance at vcmi.

The residue bench found that the summing-node switches, sized like the plate switches at 68.7 um, bent the residue by up to 4.3 mV from the fitted line. The channel charge of that switch divides between vcmi and the top plates as the plate switches' signal-dependent resistance lets it. Ideal summing-node switches or ideal plate switches took the bend away, and a switch of a seventh of the width left a straight line, so the summing-node switch is sized for 0.75 ns at vcmi. The fit at every corner now leaves 0.10 to 0.17 mV rms, δC reads within 0.0005 % of zero and δg reads −0.074 to −0.108 %, the static error of the settled residue (signoff run of 15:24). On the design of 13:16 the residue bench with every step and reltol halved moved the swing by under 0.0001 Vpp and δg by 0.2 to 2.3 % of itself (signoff sims of 13:35 and 13:37).

The residue fit is held to a second simulation, a copy of the stage with one more Cs unit a side (`make residue-check`, which ended 2026-12-21 at 15:53 on the design of the sizing of 15:24). There δC is 1/10 = 10 % to first order. The residue equation is first order in δC, and with swap high the feedback capacitor's ratio is 10/11 rather than 1 − 1/10, so the fit over both swap states gives the mean of 1/10 and 1/11, 9.545 %. The bench read dc_pct = 9.554 % with the right sign, and fit_rms_mv = 1.58, the second-order term that the equation leaves out at this mismatch.

On the design of the sizing of 15:24, at ss_hot, the settle bench gives 0.0642 % with the next stage in antiphase and 0.0223 % with the next stage always sampling (`--at old_clocking=1`, signoff sim that ended at 15:51), so the held charge triples the error, as it did on the design of 03:09 (0.0554 against 0.0186 %, signoff run of 03:13 and signoff sim that ended at 03:18). On the design of the sizing of 14:49 the figure at ss_hot read 0.04899 % with 0.5 ns windows, 0.04989 % with 0.25 ns and 0.04994 % with every step and reltol halved (`--at fine=1`, signoff sims of 14:50 to 14:53), so the signed figure moves by 0.1 % of itself, and by 0.00005 % of full scale, when its step is halved. On the design of 15:24 with fine=1 at every corner (signoff sim that ended at 15:56) the figure moves by 0.1 to 1.7 % of itself at tt, ss_hot, ff_cold and ff_hot, and by 4.6 % at ss_cold, where it is 0.0073 %, 14 times inside the row, so that the change is 0.0003 % of full scale. time_ns moves by under 0.5 % at every corner.

Over 30 samples at tt (the signoff run of 15:24) the OTA gain is 74.27 to 76.28 dB and the stage settles to 0.0038 to 0.0079 %, every sample with a figure. Where the settle bench reads, the output common mode lies between −6.2 and +6.5 mV from vcmo over the samples and between −1.6 and +4.4 mV at the corners, against the benches' 10 mV check (anistage:miss:cm_accuracy). The startup bench ends 1.02 mV (ss_cold) and 3.05 mV (ff_hot) from vcmo.

On the design of 15:24 the static case at tt held half the spread of its 800 residues at 90.3 uVrms against the .noise figure of 107.3 uVrms, 15.8 % apart, which voided input_uvrms at tt (signoff run of 15:24), and on the design of 2026-12-22 at 01:48 it read 15.8 % low with the schematic OTA and 15.6 % with the extracted one (signoff sims that started at 02:01). With the next stage as bare capacitors the same case read 9.6 % low on the design of 13:16 (102.4 against 113.3 uVrms, signoff run of 13:17). The real next stage's switches isolate its capacitors at high frequency, and a third of the hold-phase noise power then lies above 250 MHz, the cascodes' almost whole, where the case's 2 ns random steps carry little, and its white source at the OTA input stands for the cascodes' noise at its 12.5 MHz level. The case reproduced about a third of the hold-phase noise power, and it was replaced by the static case of Section 6, which carries a random current at each device group and reads the charge that the next stage holds (Section 7.1).

## 8. The extracted OTA against its schematic

### 8.1 Extraction

fdota is extracted as capacitance alone, like the switch and logic cells, and simulated with each device's fingers merged (`make merged`). Magic's resistance extraction of it holds 72,783 resistors, 85 % of them in the tap rings of vss and vdda, and the loop bench at tt on it had not found its operating point after 31 min, when it was stopped (signoff sim of 2026-12-22 that started at 00:53), where the same bench takes 18 to 29 s on the capacitance alone. The OTA's wiring resistance is therefore in no bench (anistage:miss:ota_wiring_resistance). The end dummies, whose drain, gate and source share one net and which the schematic leaves out, are kept as devices of their own at the cell's level where their junctions load a net (two on each folding node and two on each output on the present drawing, extraction of 2026-12-22 at 21:30). A device is taken for a dummy only where a device of its model, body and finger size has the dummy's net on its drain or source, as the finger beside a dummy at the end of a row has. The merge refuses any other device that the schematic lacks, any device or MiM unit of the schematic that the extraction lacks, and any line that is neither a transistor of the kit's thick-oxide models nor a capacitor.

signoff/mdac15.toml lists fdota with its merged extraction, and CI runs sign-off's drawn checks on it with the other cells. The comparisons of this section were made before mdac15 was drawn (Section 10), when sign-off held each row on its schematic item and `signoff sim signoff/mdac15.toml BENCH` without --schematic simulated the extracted OTA with every other drawn cell extracted. They set it beside build/study_sch.toml, which is signoff/mdac15.toml with fdota unlisted, so that only the OTA differs.

Each CMFB capacitor of fdota is one cap_mim_m3_1 instance a unit, as the array's are, so that Monte Carlo draws one sample a unit. With one instance of m units, the kit's model takes the mismatch of one unit for the whole capacitor, √m times too large.

The CMFB channel under the core holds eleven met2 tracks across both halves. In its first order cmfb lay beside phi2 and sensen beside phi1, about 20 fF each, and with the extracted OTA the supply bench found the output common mode 6.3 to 9.6 mV above vcmo, 0.4 mV inside its 10 mV check at ff_cold (signoff sim that ended at 01:37, on the design of 01:23). Moving every coupling among the CMFB nets to ground brought it to 0.3 to 2.3 mV, and moving the two clock couplings alone to 5.1 to 6.7 mV (probes of 01:38 and 01:40). The channel now runs, from the core down, cmfb, rtp, rbp, sensep, vbn, sensen, rbn, rtn, vcmo, phi1 and phi2, so that the clocks lie beyond vcmo, each sense net has the same neighbours as the other, and cmfb lies beside a plate of C2 that is joined to it in phi2. The supply bench then reads the common mode 3.0 to 4.5 mV below vcmo, where the schematic OTA leaves it 1.6 to 4.3 mV above (signoff sims that started at 01:52, on the design of 01:48, anistage:miss:cmfb_channel_coupling).

On the landed design fdota passes drc, lvs, pex and lef (the run of 17:28), and the guard-ring check finds its 114 transistors inside closed rings (`make drawn` of 17:25). Its area is 40,480 um², 175.5 × 230.7 um, against 29,759 um² on the design of 2026-12-21 at 19:47, whose devices were narrower.

### 8.2 Node capacitances

The table below sets the extracted wiring of the OTA's signal nodes beside the budget's node capacitances at tt (`make nodes` of 2026-12-22 at 21:38, on the landed design of 16:49 with the OTA's lanes in their present order, Section 8.4). The half circuit sees each net's capacitance to every other net, and its coupling to the same net of the other half twice. The budget's nodes now hold the OTA's wiring by um of the widths on each node, at the per-um figures of the drawing of the design of 1.064 mA that the budget sized with the held noise before it took the wiring.

| Node | Nets | Wiring, each net (fF) | Between the halves (fF) | Half circuit (fF) | Width on it (um) | Half circuit by width (fF/um) | Budget's figure (fF/um) | Budget term | Budget's node at tt (fF) |
|---|---|---:|---:|---:|---:|---:|---:|---|---:|
| summing node (OTA input) | inp inn | 85.3, 85.1 | 2.0 | 87.2 | 317.8 | 0.274 | 0.255 | cp | 410.9 |
| folding node | foldp foldn | 427.2, 428.3 | 144.3 | 572.0 | 1451.9 | 0.394 | 0.381 | c_fold | 4159.4 |
| OTA output | outp outn | 288.1, 288.1 | 88.0 | 376.1 | 990.7 | 0.380 | 0.369 | c_ota | 934.7 |
| pfet cascode source | topp topn | 133.9, 135.7 | 45.7 | 180.5 | 271.2 | 0.665 | 0.681 | c_top | 453.0 |
| CMFB sense (stage output) | sensep sensen | 63.0, 62.9 | 0.2 | 63.1 |  |  | 61.0 fF | c_out | 779.3 |
| CMFB node | cmfb | 279.4 | | | | | | none | |

The drawing holds 3.0 to 3.4 % more wiring a um than the budget takes on the folding and output nodes and on the sense nets, 7.5 % more on the summing node, and 2.3 % less on the pfet cascode's source. The largest difference is 6.2 fF on the summing node, 1.5 % of the 410.9 fF that the budget holds there, and the budget's figures were not changed for it. On the design of 2026-12-21 at 19:47, whose budget held none of this wiring, the wiring put as capacitors to vss on the schematic's nodes brought the loop bench's crossover within 1.9 % of the extracted OTA's at every corner, where the schematic alone read it 14 to 17 % fast (signoff sim of 2026-12-22 at 01:10). With the wiring of one node at a time, the output's lowered the crossover at tt by 6.2 %, the input's by 4.5 % and the folding node's by 0.5 % (signoff sims of 01:08).

### 8.3 Figures at five corners

The figures below are those of the loop, noise and supply benches on the landed design of 16:49, each as schematic / extracted OTA, with every other drawn cell extracted in both (signoff sims of build/study_sch.toml and signoff/mdac15.toml that started between 16:53 and 16:56, the noise benches with the static case off). The supply bench holds the whole mdac15, for which sign-off takes every cell's schematic until mdac15 is drawn, so its two columns both hold the schematic OTA. The budget's figures are those of the design file.

| Corner | Gain (dB) | PM (deg) | Crossover (MHz) | Budget crossover (MHz) | CM PM (deg) | β | Noise (uVrms) | Budget noise (uVrms) | Current (mA) |
|---|---|---|---|---:|---|---|---|---:|---|
| tt | 74.86 / 74.91 | 77.43 / 77.10 | 45.46 / 39.02 (−14.2 %) | 39.73 | 80.49 / 85.03 | 0.392 / 0.377 | 97.97 / 98.81 | 98.10 | 1.1661 / 1.1661 |
| ss_cold | 74.84 / 74.91 | 80.43 / 79.51 | 50.49 / 44.21 (−12.4 %) | 44.35 | 79.75 / 84.28 | 0.405 / 0.391 | 79.24 / 79.94 | 79.60 | 1.1698 / 1.1698 |
| ss_hot | 72.58 / 72.62 | 79.15 / 78.32 | 35.82 / 30.99 (−13.5 %) | 31.21 | 74.50 / 79.34 | 0.403 / 0.389 | 103.77 / 104.68 | 103.89 | 1.1732 / 1.1732 |
| ff_cold | 75.69 / 75.75 | 76.18 / 76.35 | 55.39 / 47.21 (−14.8 %) | 48.41 | 86.95 / 91.17 | 0.379 / 0.363 | 94.41 / 95.22 | 94.65 | 1.1584 / 1.1584 |
| ff_hot | 73.13 / 73.17 | 75.38 / 75.39 | 39.16 / 33.46 (−14.6 %) | 34.03 | 80.90 / 85.50 | 0.377 / 0.361 | 123.39 / 124.49 | 123.40 | 1.1646 / 1.1646 |

The extraction lowers the crossover by 12 to 15 % and β by 3.5 to 4.3 %, and the budget, which now takes the OTA's wiring, reads the extracted crossover 0.3 to 2.5 % fast and β 1.0 to 1.5 % low. The gain and phase margin move by under 0.1 dB and 1°. The common-mode phase margin rises by 4.2 to 4.8°, past the 3° that this comparison is held to, because the output and CMFB nodes slow the common-mode loop, and the budget has no model of that loop (anistage:miss:cm_margin_extraction). The noise rises by 0.8 to 0.9 %, and the budget reads it within 0.5 % of the schematic's and 0.9 % of the extracted OTA's at every corner (Section 7.1). The current does not move.

With the lanes in their present order (Section 8.4), the extracted OTA's crossover fell by a further 0.2 to 0.3 %, β by 0.5 to 0.7 % and the phase margin by 0.2°, the noise rose by 0.1 %, and the gain and common-mode margin moved by under 0.01 dB and 0.03° at every corner (signoff sims of signoff/mdac15.toml that started between 21:38 and 21:54, on the landed design). At tt it reads 38.93 MHz, β 0.3747, 76.91° and 98.90 uVrms.

On the design of 01:48 (1.165 mA), which a budget with this wiring sized first and whose extracted crossover it read within 2.2 % at every corner, the settle bench gave, as schematic / extracted, 0.0450 / 0.0893 % at ss_hot and time_ns of 39.53 / 42.85 ns, where the budget read 39.99 ns and 0.0499 %. The budget's settling time was 4.7 to 6.7 % fast against the extracted OTA at every corner, though its crossover and margin held. The output and sense wiring alone, put on the schematic, gave 42.49 ns at ss_hot and the folding node's alone 38.26 ns (signoff sims of 02:06), so the budget misses the output node's share, and the cause is not found (anistage:miss:settling_budget_output_wiring). The settle bench was not run with the extracted OTA on the landed design.

### 8.4 Offset and gain error

The residue bench holds the whole mdac15, for which sign-off takes every cell's schematic, so it was run at tt from build/study/residue.spice, the bench deck with the stage renamed so that it is a subcircuit of the deck's own, through build/study_res_sch.toml and build/study_res_ext.toml, which take the residue deck from there and leave fdota unlisted and listed. Every other drawn cell is extracted in both. The schematic column and the first extracted column are the signoff sims that started on 2026-12-22 at 18:22, on the landed design of 16:49, and the last column is the signoff sim that started at 21:34 on the same design, with the OTA's lanes in their present order.

| Figure | Schematic OTA | Extracted OTA, inputs beside the pfet cascode lanes | Extracted OTA, inputs between the supply lanes |
|---|---:|---:|---:|
| offset_mv | 0.0017 | −0.0108 | −0.0107 |
| dg_pct | −0.098 | −0.560 | −0.098 |
| dc_pct | −0.0065 | −0.0068 | −0.0068 |
| swing_vpp | 2.997 | 2.983 | 2.997 |
| fit_rms_mv | 0.144 | 0.127 | 0.127 |

The drawn OTA adds a systematic offset of about −0.012 mV at the residue, a twentieth of a 13-bit LSB of a 2 V full scale.

The met3 lanes of the paired nets run up the axis of the core, and in the first drawing each input lane lay 1.0 um from its own output lane for 89 um, beside the pfet cascode's lane, which runs only through the upper rows. Magic's extraction coupled each input to its own output by 4.03 fF and to the other output by 0.47 fF. For the differential residue the difference, 3.56 fF, acts as a feedback capacitor beside Cf, and its share of Cf, −0.47 %, agrees with the −0.46 % by which dg_pct moved. A drawing with the input pair's lanes nearest the axis left 1.76 fF and coupled the two inputs more (extraction of 02:12). The lanes now run, from the axis out, the folding nodes, the outputs, the pfet cascode sources, vss, the inputs and vdda, so that the two supply lanes, which run the core's whole height, stand on either side of each input. Each input then couples 0.33 to 0.36 fF to either output (`make check-balance`, which fails above 0.7 fF, 0.1 % of Cf), and dg_pct with the extracted OTA equals the schematic's. The input-pair rows, and so their common centroid, are unchanged, and each input net carries 3.0 fF more wiring (85.3 against 82.3 fF), which the budget's 0.255 fF/um of input wiring leaves out.

### 8.5 Run times

The wall time of each run a corner in the CI run of commit 608c590 (Section 9) is given below in seconds, from the first to the last file of its folder, with up to eight runs and the noise bench's eight static runs sharing the 8 cores. The loop and noise benches simulate the extracted OTA there, with the other drawn cells extracted, and the supply, residue, settle and startup benches every cell's schematic, because they hold the whole mdac15.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---:|---:|---:|---:|---:|
| loop | 49 | 27 | 23 | 33 | 39 |
| noise | 448 (with the static case) | 47 | 57 | 98 | 68 |
| supply | 89 | 80 | 86 | 102 | 73 |
| residue | 141 | 157 | 103 | 155 | 178 |
| settle | 108 | 96 | 91 | 87 | 96 |
| startup | | 122 | | | 124 |

The 30 samples at tt took 1,622 s of loop runs and 2,970 s of settle runs in all. The noise bench at tt started 1 min 48 s into the spec step, ran its deck for 97 s and its static runs for 5 min 51 s, and ended 9 min 16 s after the spec step's start. Alone on the machine it takes 4 min 6 s of wall time and 23.5 min of processor time (signoff sim of 2026-12-22 that started at 18:14), where the static case of 800 residues took 25 min of one core in CI on the schematic. With the extracted OTA and the old static case, the noise run at tt took 37.5 min alone on the machine (signoff sim of 2026-12-22 that started at 02:45). The extracted OTA added 8 to 61 % to a loop run and about 8 % to a noise run on the design of 01:48 (signoff sims of 01:52 and 02:01). Once every cell is extracted, the supply, residue, settle and startup benches will simulate the extracted stage as the loop and noise benches do now, and at the 27 % that the extracted OTA added to a settle run on the design of 01:48, they would add about 1,200 s of runs, about 2.5 min of spec on 8 cores. The whole CI would then take about 35 min against the 60 minutes that it is allowed, before the stage's own top-level wiring.

## 9. CI times

.ci/run installs what it needs, builds the gm/ID tables, runs `make unit` with `make sizing` beside it (the unit tests read only the tables, and the sizing's three starts run on one thread each), then `make -o unit test`, which holds the fresh sizing to the committed design file and runs the drawn tests and layout checks on that file's layouts, then `make -o sizing build` and `make signoff`, which together are `make` with the sizing just run and build every view from the committed design file, and prints its own processor time and signoff/pending. The steps below were timed on clean clones with an empty HOME, on this machine's 8 cores, while no other run used the machine: commit 09e7475 in a CI run that started on 2026-12-23 at 00:07, and commit 608c590 in one that started on 2026-12-22 at 17:33.

| Step | 09e7475 | 608c590 |
|---|---|---|
| make tables | 107 s | 149 s |
| make unit beside make sizing | 203 s (682 tests, 4 expected failures) | 240 s (538 tests) |
| make sizing after the unit tests | 80 s | 93 s |
| the rest of make test (check-design, drawn tests, guard-ring, centroid, skew and balance checks) | 74 s | 63 s |
| the rest of make build, and make signoff | 1278 s | 1364 s |
| of which the stage's drc, lvs, pex and lef (signoff/stage.toml) | 30, 19, 18 and 3 s | |
| of which signoff drc, lvs, pex and lef on the 15 drawn cells | 36, 15, 15 and 3 s | 42, 22, 21 and 3 s |
| of which signoff spec (loop, noise, supply, residue and settle at five corners, 30 samples of loop and settle at tt, startup at ss_cold and ff_hot, the static noise case at tt) | 866 s | 918 s |
| of which signoff faults (cs_unit_missing, guard_ring_removed, half_input_pair_gain and _settling, ss_sized_from_ff with its own sizing) | 342 s | 422 s |
| Whole .ci/run | 29 min 1 s, 153.5 min of processor time (151.5 min user, 2.0 min system) | 31 min 49 s, 162 min of processor time |

The CI run of commit e98648b, which started on 2026-12-22 at 22:43 and shared the machine for its first 33 min with a sign-off spec run of the extracted stage (Section 10.1), took 44 min 27 s and 166 min of processor time.

Each ended in SIGNOFF OPEN. The fault ss_sized_from_ff fails to build, because its sizing finds no design inside the budget's margins (gain 68.98 dB at ss_hot against 69 dB with its margin), which sign-off counts as no catch (mdac15:faults:ss_sized_from_ff). A run of commit 608c590 on two of the cores (taskset -c 0,1), on a clean clone with an empty HOME, started at 18:21 and took 67 min 20 s and 130 min of processor time: make tables 212 s, the unit tests beside make sizing 385 s, the sizing after them 91 s, the rest of make test 58 s, and the rest of make build and make signoff 3295 s, of which spec took 45.6 min. It ended in SIGNOFF OPEN. For most of its time another CI run used six of the other cores. There the noise bench at tt ran its static runs two at a time and ended 19.6 min after the spec step's start. On 2 cores CI thus takes past the 60 minutes that it is allowed and within the 120 minutes after which a run does not land, and the noise bench at tt ends past the 10 minutes that it is held to.

ngspice's KLU solver (.options klu) is not used. On the settle deck at ff_hot, from a copy of a signoff run's deck, it had simulated 1.81 us of the deck's 5.25 us after 32 min, where the same deck with the default solver, run beside it, ended in 3 min 23 s (probe runs of 2026-12-22 from 21:45).

## 10. The drawn stage

mdac15 is drawn by anistage/layout/stage.py from the signed-off cells, in one layout with them. The OTA lies at the bottom, with its inputs, outputs and vcmi at the middle of its top edge. The capacitor array stands above it, turned so that half p leaves on the left and half n on the right, and its top-plate buses (met4) run down to 6 um above the OTA and across on met4 to the OTA's input columns, which rise 5.7 um on met3 to meet them. Each top-plate switch stands beside the array, its summing-node pin reached across the array's bottom-plate buses on met4. Above the array the switch row holds the two plate-switch sets of each half, mirrored, and the output short between the halves. Above the row a channel of 25 met2 tracks joins the switch row, the control logic, turned over so that its pins face down, the met3 lanes that run down both sides of the stage to the OTA and the top-plate switches, and the columns of the top-edge ports. No clock, enable or digital net runs beside or across a summing node. vss runs on a met4 trunk along the left edge and vddd along the right, each joined to a met4 strap along the OTA's, the switch row's and the control logic's rails, and the top-plate switches take their rails from the switch row's straps on two met3 lanes each. vdda is the OTA's own strap.

The ports lie on the edges in the order of a pipeline: vinp and vinn on met2 at the left edge, voutp and voutn on met2 at the right edge, and vrefp, vrefn, vcm, vcmi, vcmo, ibias, phi1, phi1e, phi2, dp, dm and swap on met3 along the top edge. The two halves' input tracks, and their output tracks, span the same length of the channel, so that the tracks of each pair carry equal wiring. The outputs carry the feedback current to Cf, so their run above the OTA, their lanes and their tracks are 1.2 um wide, narrowed to 0.4 um only where the run passes under the summing node's column.

The bias input is a node of high impedance, on which a clock beside it moves every current of the OTA. In the first drawing its lane ran beside phi1e's and its track beside phi1's, with 6.2 fF to phi1e, and the supply bench at ss_hot read the output common mode 17.5 mV below vcmo on the extracted stage, where Magic's own flat extraction gave 17.8 mV. With every coupling between two signal nets of the stage outside the OTA removed it read 3.6 mV, the OTA's own share (Section 8.1), and with only those of ibias removed 3.6 mV again (signoff sims of 2026-12-22 that ended between 22:31 and 22:39, on copies of the merged extraction). ibias now runs between vcmi and vcmo in the channel and on its lane, and its port column lies outermost beside vcmo's, so that the supply bench at ss_hot reads 3.57 mV (signoff sim that ended at 22:41).

The regions' areas are given below, each from the bounding box of its cells.

| Region | Size (um) | Area (um²) |
|---|---|---:|
| OTA | 175.46 × 230.71 | 40,480 |
| Capacitor array and top-plate switches | 89.60 × 95.50 | 8,557 |
| Switch row | 253.23 × 31.17 | 7,893 |
| Control logic | 179.86 × 21.15 | 3,804 |
| Stage | 304.83 × 432.89 | 131,960 |

The stage is 32 % over the 0.1 mm² of its stretch row, most of it the lanes and channel that the edge ports need and the OTA's own width.

The summing nodes, outputs and bottom plates of the two halves carry equal wiring within 2 % (`make check-balance`, on the merged extraction of 2026-12-22 at 23:27), and each summing node couples at most 0.64 fF to an output, against the 0.7 fF that the check holds it to.

| Nets | Wiring, each net (fF) | Difference |
|---|---|---:|
| voutp, voutn | 503.0, 506.3 | −0.66 % |
| xp, xn | 155.4, 153.6 | +1.12 % |
| csp, csn | 171.7, 172.0 | −0.17 % |
| cfp, cfn | 167.0, 167.1 | −0.07 % |

Each summing node carries 155.4 fF of wiring, of which the array's top-plate bus holds 53.8 fF, the OTA's input net 85.3 fF and the stage's own wiring between them 16.3 fF. Of the 155.4 fF, 29.2 fF couples the node to its own half's bottom plates. The budget's cp of 410.9 fF at tt holds 127.0 fF of wiring: 20 fF of stage wiring a side, 26 fF of array wiring (2.6 fF a unit) and the OTA's 81.0 fF (0.255 fF/um of input pair width), beside the input pair's and the top-plate switch's own capacitance. The drawn stage thus holds 3.7 fF less wiring to ground on each summing node than the budget takes.

### 10.1 Rows on the extracted stage

CI runs the stage's drc, lvs, pex and lef from signoff/stage.toml, and signoff/mdac15.toml does not list its layout yet, so that CI still holds every row on the stage's schematic. With the layout listed, sign-off judges every row on the extracted stage, and on this machine that took CI past its 60 minutes: the spec step took 33 min of wall time and 154 min of processor time beside a CI run, and the clean reference of the faults' step runs every corner row of the extracted stage one after the other on one core, which had run 27 min when its loop, settle, residue, noise and supply runs were done (`signoff run --only faults` of 2026-12-22 from 23:34). The table below gives the worst figure of each row on the extracted stage at the five corners and over 30 samples at tt, from a sign-off run that listed the layout (`signoff run signoff/mdac15.toml --only spec` on the stage's branch, 2026-12-22 from 22:43, on the drawing with the outputs' runs 0.4 um wide).

| Row | Limit | Extracted stage | Corner |
|---|---|---:|---|
| ota_gain | ≥ 66 dB | 72.62 dB | ss_hot |
| phase_margin | ≥ 60° | 75.35° | ff_hot |
| settling | ≤ 0.1 % | 0.131 % (missed) | ss_hot |
| swing | ≥ 2 V | 2.995 V | ff_hot |
| noise | ≤ 150 uVrms | 124.36 uVrms | ff_hot |
| current | ≤ 2 mA | 1.173 mA | ss_hot |
| ota_gain_mc | ≥ 66 dB | 73.91 dB | tt, sample 25 |
| settling_mc | ≤ 0.1 % | 0.0230 % in 26 samples, 4 stopped on the common-mode check | tt |
| cm_phase_margin | ≥ 45° | 79.56° | ss_hot |
| startup | ≤ 10 mV | 3.57 mV | ss_cold |

The settle bench gives, by corner, 0.0146 % (tt), 0.0215 % (ss_cold), 0.131 % (ss_hot), 0.0030 % (ff_cold) and 0.0141 % (ff_hot), against 0.0245 % at ss_hot on the schematic (signoff sim with --schematic of 2026-12-22 at 22:30). At ss_hot the residue reaches 0.1 % at 44.83 ns, past the 40 ns of the hold phase's window. Each output carries 485 fF of wiring, 288 fF of it inside the OTA, where the budget holds the OTA's wiring and 30 fF of the stage's, and the study of the extracted stage that follows finds the node that moves the figure (mdac15:spec:settling). In 4 of the 30 samples at tt the output common mode sits 10.5 to 12.2 mV from vcmo where the settle bench reads it, past the bench's 10 mV check, so that these runs give no value (mdac15:spec:settling_mc, anistage:miss:cm_accuracy).

The stage is extracted as capacitance alone, as its cells are: Magic's resistance extraction of it holds 109,405 resistors, most of them in tap rings, and the OTA's alone found no operating point in 31 min (Section 8.1). The resistance of the summing-node and output runs that the stage adds was therefore estimated from the drawn lengths and widths and the kit's sheet and via resistances (met2 0.125 Ω, met3 and met4 0.047 Ω a square, 3.41 Ω a via2 or via3 cut). Between each OTA output and the channel it is 24.0 Ω, and on along the channel 29.5 Ω to voutp's port and 2.3 Ω to voutn's, and each summing node's run to the OTA's input is 5.7 Ω. With these put in series in a copy of the merged extraction, every capacitor of the two nets left beyond them, the settle bench at ss_hot reads 0.1394 % (45.08 ns to 0.1 %), against 0.1345 % (44.97 ns) without them (signoff sims of 2026-12-22 that ended at 23:34, on the drawing with the outputs' runs 1.2 um wide). With the outputs' runs 0.4 um wide, as first drawn, the same estimate gave about 77 Ω between the OTA output and the cfp switch, beside the plate switch's 140 Ω.

