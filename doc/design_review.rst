=========================================
Design review of the 1.5-bit MDAC stage
=========================================

1. Design
---------

mdac15 is one fully differential, capacitor-flip-over 1.5-bit MDAC stage of a pipelined ADC at 10 MS/s and 3.3 V,
built from SKY130 thick-oxide devices and MiM capacitors. It contains a folded-cascode OTA (fdota) with
switched-capacitor CMFB, and Cs/Cf swap switches for background calibration of the capacitor mismatch. The review
of the plan came before design work and drew only on the requirements and the plan. It worked cases through
normal operation, through limits, errors and mode changes, and recomputed the budgets.

Today the design holds its primitive cells with their layouts, the budget and sizing, and the generated schematics
of the stage and its cells with their benches. The capacitor array, the switch cells, the OTA and the whole stage are
drawn and pass their drawn checks in CI. CI holds every row on the stage's schematic, and the rows on the extracted
stage come from a sign-off run outside CI. Each part that a fix still needs stands as a row of the open-items list
(signoff/pending) until it is built, and the findings name that row. The OTA's rows are ota_gain, ota_gain_mc,
phase_margin, cm_phase_margin and noise, read by the loop and noise benches, and current, read by the supply bench.

2. Findings
-----------

The findings came in the rounds below. A run named in a finding is of the date and design of its round unless it
names its own, and the figures, with the runs that gave them, are in the README, cited by section number and
title.

.. csv-table::
   :header: "Rows", "Found by", "Runs and design"
   :widths: 14 52 34

   "S1 to S9, M1 to M6","Review of the plan, before design work","2026-12-20, the `make sizing` run of 23:22"
   "R1 to R16","Second reading of the plan, and the design measured after the first landing","2026-12-20, the
   design of 23:22, and 2026-12-21 where dated"
   "R17 to R26","Second review, of the noise at ff_hot and the settling at ss_hot (R17 to R20), and its
   repairs","2026-12-21, the design of 15:24 (1.043 mA) and its signoff run of 15:24"
   "R27 to R34","Drawing caparray, tgplate, tgtop, tgcm and platesw","2026-12-21, the design of 19:47 (1.085 mA), the
   first to take the array's wiring"
   "R35 to R43","Holding fdota's extraction against its schematic","2026-12-22, the design of 01:48 (1.165 mA), not
   landed, and the landed design of 16:49"
   "R44 to R51","Third review, of the noise where the next stage holds the residue, and its repairs","2026-12-22, the
   design of 16:49 (1.158 mA), the first with the OTA's wiring and the held noise"
   "R52 to R66","Third review, of the drawn OTA's coupling, the project's own checks, the import circle, the look-up
   and the committed views, and their repairs","2026-12-22, the landed design of 16:49, now the committed design file"
   "R67 to R72","Drawing the stage and judging its rows on its extraction","2026-12-22, the committed design file"

Every finding is listed in the table below. Plan sections refer to *anistage: 1.5-bit MDAC stage on SKY130
thick-oxide devices*, and S1 to S9 and M1 to M6 are Sections 1 and 2 of *Design review of the stage plan*.

.. csv-table::
   :header: "No.", "Failing case", "Severity", "Fix, or reason for none", "Covered by", "Plan", "Status"
   :widths: 4 24 7 26 16 6 17

   "S1","The CMFB node touches only capacitors and gates, so it has no DC path. Gain, margin and noise would be read
   with the outputs near ground, and a transient would start about 33 refreshes (3.3 us) from steady
   state.","Serious","fdota brings the node out as pin cmfb, driven in the .op, .ac and .noise benches by a bench-only
   servo through dc=1k, ac=1e15. Transients start from an .ic from the sizing, run 10 warm-up periods and fail past 10
   mV from vcmo.","test_floating_control_node_stops_the_loop_bench, test_failed_common_mode_check_stops_the_bench
   (test_schematic.py), the startup row at ss_cold and ff_hot (10 mV at 5 us).","2.1, 4, 11","Built. Startup waits for
   the layout (mdac15:spec:startup). README 7 Budget against simulation, 7.2 Earlier designs."
   "S2","Load, β and switches were understated. With the pair's Cgg, Cp is 0.3 pF, β 0.43 and C_L,eff 3.0 to 3.25 pF,
   not 2.5 pF. A 10/0.5 um switch adds 1.5 ns to τ and costs about 23° of margin, so 1.3 mS leaves 0.33 to 0.6 % at 40
   ns.","Serious","Load terms at MiM high, Cp iterated with the pair width, each loop switch's Ron·C 0.3 ns at most at
   ss_cold. The planned two-pole step at that margin (about 1.8 mS a side) became the hold network's step response (R3,
   R26).","test_feedback_and_sampled_noise_of_the_sized_design_by_hand and its pair against the benches (β and kT/C
   within 10 %, test_schematic.py), the settling and phase_margin rows.","3, 10, 15","Built. README 7 Budget against
   simulation."
   "S3","I_tail/(2·C_L) holds only while the folded branch carries enough current. At 0.6 mA the branch carries about
   100 uA, 31 V/us into 3.25 pF, 16 ns of slewing and 0.40 % of error.","Serious","Slew was min(I_tail, I_fold −
   I_tail/2)/C_L,eff at MiM high with the branch sized, about 1.1 mA in all, inside the current row, and is now the mean
   of the two sides with the branch at half the tail or more (R12).","test_slew_rate_by_hand (test_budget.py) and the
   settling row at ss_hot.","3, 10","Built. Waits for the layout (mdac15:spec:settling). README 7.2 Earlier designs."
   "S4","Static and dynamic errors share one accuracy budget. At A = 2000 and β = 0.43 the static error is 0.12 % before
   the settling error, and the settling row measures against the final value, so only the budget sees the
   sum.","Serious","The budget prints the static, dynamic and total error, and the pipeline model takes the total from
   the extracted stage. The rows are unchanged.","test_static_error_by_hand (test_budget.py) and the pipeline
   bench.","3, 13","Built in the budget, and the settle bench reads the dynamic part (README 5 Budget and sizing, 7.2
   Earlier designs). Pipeline not built (anistage:pipeline:model)."
   "S5","A planted sizing fault can stay inside the margin. With ibias fixed, the pfet input gm moves only 1.7 % between
   ss and ff at 125 °C, gain the safe way, and a halved pair loses only 2.7 to 3.3 dB.","Serious","make predictions
   builds each patch in a copy by the narrowest target and evaluates it with the right tables. Each fault names the row
   it crosses, or stands as anistage:miss:NAME. No margin is cut.","The faults check,
   test_patch_that_does_not_apply_fails and test_copy_whose_sizing_fails_fails (test_budget.py).","10, 12","Built
   (README 5.2 Planted sizing changes). half_input_pair_gain is listed (anistage:miss:half_input_pair_gain_prediction),
   pending until the layout, without which its row fails."
   "S6","Sign-off would run twice and CI would not fit. make ended in signoff run and CI ran it again (about 93 min), a
   fault built with make would nest a sign-off, and about 200 extracted transients leave about 20 s each on 2
   cores.","Serious","make build stops at the views, CI runs sign-off once, fault builds use the narrowest target (make
   design, make layouts), the settle cases share one transient, and static noise runs at tt only. Target 20 min on 8
   cores.","CI times recorded in the README at every issue.","8, 17","Built. README 9 CI times."
   "S7","The common-mode loop is probed in the wrong place. At a flat fdota's outputs the probe leaves the CMFB closed,
   so cm_phase_margin_deg has no crossover. In phi1 the outputs see 0.3 to 0.4 pF, moving the crossover 7 to 10 times
   higher.","Serious","Sense pins sensep and sensen, joined to the outputs in mdac15. The loop bench opens the loop
   between outputs and sense pins in hold and in phi1 and prints the worse margin.","The cm_phase_margin row on the loop
   bench.","2.1, 4, 11","Built. README 7.2 Earlier designs, 8.3 Figures at five corners."
   "S8","The static noise check cannot be built on the flat stage, where OTA input and summing node are one net. trnoise
   does not repeat, and 200 samples give 5 % of standard error, so a 15 % window fails about 1 % of runs.","Serious","At
   tt on the composed bench with trrandom sources, first at fdota's inputs with 800 held residues (2.5 %), now as R45's
   case. input_uvrms is void past 15 % of difference.","test_static_case_voids_the_figure_just_past_its_limit
   (test_noise.py) and the static case.","11, 15","Built. The first case voided tt (R24). README 7.1 Noise at the held
   voltage."
   "S9","The project rows cm_phase_margin and startup had no locked open-items row, and a locked list takes no new rows.
   The review also asked for locked rows for ROW/schematic items.","Serious","mdac15:spec:cm_phase_margin,
   mdac15:spec:startup and anistage:miss:* are locked. ROW/schematic items need none, because the lock comparison
   accepts them under ROW.","The lock comparison of signoff/pending.","12","Built."
   "M1","Above 100 units per capacitor, one missing Cs unit is inside the 1 % tolerance of LVS.","Minor","At most 50
   units per capacitor, held by the sizing's bounds, the design file and the generator, and the count taken from the
   sizing, never from the layout.","test_unit_count_above_fifty_stops (test_schematic.py) and the cs_unit_missing fault,
   which must fail lvs.","6, 12","Built. cs_unit_missing fails lvs (README 2 Cells)."
   "M2","Estimator jitter is a large share of a 0.25 % mismatch. With ε = 2^−22 the time constant is about 15 M samples
   and the jitter about 0.04 % rms.","Minor","The convergence test injects δC of ±2 % and ±3 % with δg of ±0.2 %, runs
   2^26 samples and holds the final estimate within 5 % of (1 + δg)·δC.","The convergence test, which the eps_sign fault
   must fail.","12, 13","Not built (anistage:pipeline:estimator)."
   "M3","A 1 mV settling error is of the order of the error that ngspice's default reltol allows.","Minor","reltol=1e-4
   for sign-off, and a run with reltol and the step halved must move settle.error_pct by under 0.01 %. The transient
   decks and static noise take reltol=1e-3, halving their run time.","That settle bench run, recorded.","12","Built.
   Each recorded run moved it by under 0.01 % (README 6 Schematics and benches, 7.2 Earlier designs)."
   "M4","The DC-closing resistor of the loop bench biased the summing node at 1.65 V instead of vcmi.","Minor","A (vcmi
   − vcmo) source is placed in series with each DC-closing resistor of the loop and noise benches.","The loop
   bench.","2.1","Built."
   "M5","Magic's resistance extraction can fail on the capacitor array, a cell with no MOS.","Minor","Parasitics are
   ``c`` for the array and, since R33 and R35, for the switch, logic and OTA cells, and ``rc`` for the rest.","The
   sign-off pex of the array.","12","Built. caparray passes pex (signoff run of 2026-12-21 21:04, README 2 Cells)."
   "M6","The noise budget left out the hold-phase switches and the MiM-low corner.","Minor","Both terms are added, which
   put the plan's budget at 114 to 120 uVrms at ff_hot.","The noise row.","2.1, 3","Built. The bench reports what it
   leaves out (left_out_uvrms). README 7.2 Earlier designs."
   "R1","The settle bench reset the next stage every cycle, while in a pipeline it holds the last residue, whose charge
   pushes the output 0.33 V the wrong way as phi2 rises. A stage that prints 0.1 % settles to about 0.18
   %.","Serious","Every transient bench clocks the next stage in antiphase, and each full-scale residue is measured in
   the cycle after the opposite one.","The settle bench.","2.1, 11","Built. The held charge triples the error at ss_hot
   (README 7.2 Earlier designs)."
   "R2","The phi1 common-mode probe loaded the outputs with a sampling next stage, which is absent in phi1, and so read
   the margin at a crossover several times too low.","Serious","The phi1 probe puts the next stage in hold, leaving its
   open input gates and the comparators.","The cm_phase_margin row.","2.1, 11","Built. README 6 Schematics and benches."
   "R3","The budget predicted settling 1.5 times faster than a second simulation. Switch branches lumped into poles gave
   72 to 78° of margin where the loop had 87 to 89°, and that margin as a second pole settled faster than the one-pole
   loop the circuit is.","Serious","A nodal network with each switch an RC branch, and settling no faster than the
   one-pole loop at the crossover until the network's own response was held to the bench (R26). The sizing was run
   again.","test_network_step_of_a_one_pole_loop_by_hand,
   test_second_pole_at_80_degrees_settles_faster_than_one_pole_by_hand (test_budget.py), the benches.","3, 10","Built.
   README 7.2 Earlier designs."
   "R4","The planted ff-for-ss sizing was a switch in the product, a table override that make sizing ran every
   time.","Serious","The override is gone. Each planted change is a patch in tests/faults that make predictions applies
   to a copy.","test_every_planted_sizing_patch_applies, test_patch_that_does_not_apply_fails and
   test_copy_whose_sizing_fails_fails (test_budget.py).","10","Built."
   "R5","The look-up interpolated linearly between eleven stored lengths, though the sizing treats L as continuous. The
   models step by up to 16 % at a bin edge, and the look-up was off by up to 79 % in id.","Serious","22 lengths, each
   edge from 0.6 to 2 um on both sides, a spline in 1/L of the logarithm inside one bin, and each group's L held inside
   one bin.","40 cases of test_look_ups_between_lengths_match_operating_point (test_gmid.py), 2 % in id and gm, 5 % in
   gds.","9","Built. README 4 gm/ID tables."
   "R6","The guard_ring_removed patch dropped the tap and left the ring's contacts and metal.","Minor","The patch
   removes every layer of the ring and takes the driver's source and vddd to the switch pfet's ring.","The faults
   check.","7","Built. Only the guard-ring check reports it (README 3 Layout checks)."
   "R7","Found on the schematic: the input pair's gate-drain capacitance, multiplied by the folding node's swing of
   three to four, made β 0.36 where the budget had 0.39.","Serious","The network couples the summing node to the folding
   node through Cgd, and β is read at the crossover with the loop
   closed.","test_feedback_and_sampled_noise_of_the_sized_design_against_the_benches (test_schematic.py).","3","Built."
   "R8","Found on the schematic: the gain left out the folding node's share of the signal current (1.2 dB) and took 100
   mV of headroom at every corner, where the bias diodes give 40 to 95 mV more at the hot corners.","Serious","The
   current division at the folding node, and cascode levels at each corner from the sizing corner's diodes.","The
   ota_gain row and the loop bench.","3, 10","Built. The gain still reads low (anistage:miss:gain_budget_low, README 7.2
   Earlier designs)."
   "R9","Found on the schematic: narrow bias diodes and replicas of other finger widths lay outside the tables' model
   bin, and slices rounded to whole fingers put 17 % more current in the branch and moved the CMFB balance by 14
   mV.","Serious","Fingers 7 to 15 um wide, replicas as slices of the main fingers, sinks matched within 1 %, and vbn
   from nfet source fingers fed as a half feeds its own, four since R15.","test_bias_slices_share_the_main_fingers
   (test_schematic.py), the supply bench.","4","Built. README 7.2 Earlier designs."
   "R10","Found on the schematic: 2 um CMFB gates injected enough charge into 2-unit capacitors to move the output
   common mode by 36 to 65 mV.","Serious","0.5 um CMFB gates with C1 and C2 of 4 and 2 units, and since R23 1 um gates
   with 6 and 4 units.","The supply bench's common-mode check.","4","Built. Common mode about 9.5 mV higher in phi1 than
   at the end of hold (anistage:miss:cm_phi1_offset, README 5.1 Bias network and CMFB)."
   "R11","Found by the settle bench: the output short opened with phi1, so the OTA ran open loop through the 2 ns gap
   before phi2 and drove its outputs up to 1 V differential the wrong way before Cf closed (0.168 % at
   ss_hot).","Serious","The short follows the complement of phi2, decoded in ctrl, so it holds the outputs through both
   gaps and opens as Cf closes.","The settle bench.","5, 11","Built. README 7.2 Earlier designs."
   "R12","The budget's step and slew missed the settle bench. The held charge of the next stage adds about 0.6 of a
   step, and the mean of the sides' unequal currents sets the rate. A bare mean let the branch fall to a quarter of half
   the tail, so the cascode cut off while slewing and the common mode ran 15 to 27 mV off.","Serious","The travel holds
   the next stage's share, the rate is the sides' mean, and the branch is held at half the tail or
   more.","test_slew_rate_by_hand and test_held_share_by_hand (test_budget.py), the settle bench.","3, 10","Built.
   README 5 Budget and sizing."
   "R13","Found by the residue bench: the charge of the 68.7 um summing-node switches, split unevenly by the plate
   switches' signal-dependent resistance, bent the residue up to 4.3 mV from the fit. Ideal switches of either kind, or
   a seventh of the width, left it straight.","Serious","The summing-node switch is sized for 0.75 ns with both
   capacitors at vcmi, about 10 um a device.","The residue bench.","5, 10","Built. README 7.2 Earlier designs."
   "R14","With the smaller summing-node switch, the next stage's top switch and capacitors form a doublet that lifts the
   crossover and margin but slows the tail, unseen by pole models. The budget took that switch's resistance at 2.15 V,
   two to three times that at vcmi.","Serious","Settling also follows the hold network's step response from its modes,
   and that resistance is taken at vcmi.","test_network_step_of_a_one_pole_loop_by_hand and
   test_doublet_of_the_next_summing_node_switch_slows_the_tail (test_budget.py).","3, 10","Built."
   "R15","One of 30 samples held its common mode 12.3 mV from vcmo where the settle bench reads. The vbn reference, one
   nfet source finger, was 3.2 mV sigma off the halves, mostly its tail slice's current, and a hold-phase transient came
   on top.","Serious","vbn from four fingers fed as a half feeds them, 1.7 mV sigma. The transient is not mended: a C1
   of 12 units cut it but dropped the common-mode margin to 52 to 60°, and C1 is 6 units for R23.","The settling_mc row
   and test_bias_slices_share_the_main_fingers (test_schematic.py).","4, 11","Built. The transient remains
   (anistage:miss:cm_accuracy, README 5.1 Bias network and CMFB)."
   "R16","Found by the settle bench: the budget read settling 8 to 13 % slow at the fast corners, at 80 to 82° of
   margin, where the closed loop's slowest pole lies 1.2 to 1.3 times above the crossover, faster than the budget's
   one-pole floor.","Serious","Two attempts at the network's response alone failed, one optimistic at lower margins, one
   with a wider nfet source that slowed the common-mode loop past the 10 mV check. With no common-mode model, the floor
   stayed.","test_second_pole_at_80_degrees_settles_faster_than_one_pole_by_hand (test_budget.py), the settle
   bench.","3, 10","Closed by R26, once R22 gave the network the cascodes' charge. README 7.2 Earlier designs."
   "R17","The budget's hold-phase noise had no cascode term and took the pfet source through the folding node's
   transfer. At ff_hot it read 128 uVrms to the bench's 143, the whole gap in the hold phase.","Serious","Each group's
   drain noise and 4kT/Ron of the closed plate switches go through their own transfer in the hold network, 12.5 kHz to
   10 GHz as in the bench, the pfet cascode's source a node of its own.","test_cascode_noise_of_one_cascode_by_hand
   (with and without the folding pole), test_pfet_source_reaches_the_output_through_its_cascode_by_hand
   (test_budget.py).","3","Built. anistage:miss:noise_budget_low dropped. README 7.1 Noise at the held voltage."
   "R18","The noise bench loaded the output with the next stage's capacitors alone, so its loop crossed over 25 % higher
   than the loop bench's, and sign-off noted kit devices in its deck.","Serious","It holds the loop bench's probe and
   next stage (a second mdac15 and 50 fF a side, antiphase in the static case), whose noise is left out as
   load_uvrms.","noise.loop_ugf_mhz and noise.loop_pm_deg against the loop bench at every corner.","11","Built. Sign-off
   notes kit devices in no deck, and the loops agree to five digits (README 6 Schematics and benches)."
   "R19","The settle figure moved with the largest time step (0.0570, 0.0615 and 0.0623 % at 2, 1 and 0.5 ns), and its
   final read sat on the next stage's phi1e edge.","Serious","The trapezoidal rule over-damps a decay by about (h/τ)³/12
   a step, so steps are 0.25 ns at most around each measured case. Every read lies 5 ns or more from every edge of both
   stages.","test_every_read_lies_clear_of_every_edge_of_both_stages, test_read_within_five_ns_of_an_edge_is_refused
   (4.99 and 5.01 ns, test_schematic.py), the fine=1 run.","11","Built. README 6 Schematics and benches."
   "R20","The sizing's result depended on its start by 4 to 11 % in current.","Serious","The sizing runs from a fixed
   list of three starts, each in its own process on one thread, and keeps the least
   current.","test_least_current_start_is_kept_in_either_order and test_no_start_with_a_design_names_every_start
   (test_budget.py).","10","Built. anistage:miss:sizing_local_optimum is dropped. README 7.2 Earlier designs."
   "R21","The look-up blended two stored VSB at one VGS, putting id 30 to 120 % high for a moderately inverted cascode
   at VSB = 0.3 V. On the design of 13:16 the nfet cascode's gm + gmb read 19 % low at tt and the gain 1.0 to 1.3 dB
   low.","Serious","Each stored VSB is read at the same overdrive, VGS − vth(VSB) plus its own threshold, then blended.
   The noise, swept at VSB = 0, is read there at that
   overdrive.","test_look_ups_between_stored_bulk_biases_match_operating_point (3 % in id, gm, gmb) and
   test_bulk_interpolation_of_a_shifted_curve_by_hand (test_gmid.py).","9","Built. The rest is
   anistage:miss:gain_budget_low (README 7.2 Earlier designs)."
   "R22","The hold network put the nfet cascode's whole gate capacitance to ground and gave its drain none of the
   channel charge that its source's swing moves, so its transfer to the output fell to a ninth of the bench's at 1.3
   GHz.","Serious","The tables hold css (with cgso and the source junction) and cds (drain charge per volt at the
   source). Each cascode's source node takes its css and its drain cds times the node's swing.","The network's transfers
   and noise against the bench, the settle bench's time to 0.05 %.","3, 9","Built. README 5 Budget and sizing."
   "R23","Transients start the CMFB node at the nfet source's gate level at tt, hundreds of mV off at the slow and fast
   corners, and C2 of 2 units on C1 of 4 refreshed a third of the error a period, leaving 10.6 and 11.8 mV at ss_cold
   and ff_hot.","Serious","C1 of 6 units and C2 of 4 refresh 40 % a period, and 1 um CMFB gates share C2's charge within
   a few ns, where 0.5 um gates left a slow tail.","The benches' 10 mV check at every corner and over 30 samples.","4,
   11","Built, from ten probed variants (README 5.1 Bias network and CMFB)."
   "R24","With the real next stage a third of the hold-phase noise power, the cascodes' almost whole, lies above 250
   MHz, beyond the static case's white source and 2 ns steps. The case read 15.8 % below .noise at tt and voided
   it.","Serious","Not mended in that case, because steps short enough would make its 80 us transient several times
   longer than CI allows.","The static case.","11","Built with R45's case (README 7.2 Earlier designs)."
   "R25","A bias sink was whole reference fingers matched within 1 % to whole fingers of a group, so a finger current of
   12.7 uA needed 90 uA to match, and the network's current moved by 0.14 mA with the finger counts.","Minor","A sink
   may also be one device of the width its slice's current asks, one reference finger wide at least, and the least
   current that matches is taken.","The supply bench.","4","Built. README 5.1 Bias network and CMFB."
   "R26","R16's floor read the fast corners 11 to 14 % slower than the settle bench, where the repaired network read
   them within 2.5 %.","Serious","Settling follows the network's own step response alone, and the margin keeps 15° above
   its row, because the network was held to the bench at 80 to 86° before the sizing went lower.","The settle bench's
   time to 0.05 % at every corner.","3, 10","Built. anistage:miss:settling_budget_ff is dropped. README 7.2 Earlier
   designs."
   "R27","The schematic drew each capacitor as one cap_mim_m3_1 of m units, which draws one mismatch sample for all, so
   σ(δC) in Monte Carlo was √m too large (anistage:miss:mim_mismatch_mult).","Serious","One instance a unit, the dummies
   with both plates on vss, in the order of the array, and since R46 in fdota's CMFB capacitors too.","The capmatch
   bench over 30 samples at tt against the budget's σ(δC).","6","Built. README 2.1 Capacitor array."
   "R28","An odd unit count cannot put Cs and Cf of a half on one centroid in mirrored pairs. A 9-unit array leaves them
   1.1 and 3.2 um apart.","Minor","The sizing rounds the count up to an even number. The generator draws any count from
   1 to 50, and the common-centroid check fails an odd one.","The common-centroid check, and the placement tests of
   test_mim.py.","6, 10","Built. The design keeps 10 units."
   "R29","The drawn array's wiring exceeds what the budget assumed: 25.4 and 22.3 fF on the summing nodes against 20 fF
   for all their wiring, and 52 to 60 fF on each bottom plate against none.","Minor","The budget adds 2.6 fF a unit on
   each summing node and 6.5 fF a unit on each bottom plate, and the sizing was run again (1.043 mA before, 1.085 mA
   after).","The extraction of 19:50 beside the budget.","3, 6","Built (README 2.1 Capacitor array). The route to the
   OTA keeps its 20 fF until the stage is drawn."
   "R30","Magic finds 14.1 to 14.2 fF of wiring between each capacitor's own plates, so the extracted Cs and Cf are 1.9
   % above the kit's model of their units.","Minor","None. The ratio moves by less than 0.007 %, and the budget takes Cs
   and Cf from the model.","test_extracted_capacitors_match_area_and_perimeter_by_hand (test_mim.py), within 2
   %.","6","Open margin: 0.1 % of the test's 2 %."
   "R31","The guard-ring fault's patch took the ring from every one-finger pfet, now including the switch pfets of tgtop
   and tgcm, and the build crashed.","Minor","The patch takes the ring from the driver pfets alone.","The
   guard_ring_removed fault.","7, 12","Built."
   "R32","The layout checks and the array's extraction test read the sized layouts, which CI built only after its
   tests.","Minor","make test is make unit, run beside the sizing, and make drawn, run after it.","The CI run (README 9
   CI times).","8","Built."
   "R33","With the switch and logic cells drawn, the benches simulate their extraction, every finger and end dummy a
   device and about 15,000 tap-ring resistors in ctrl. The loop bench at ff_hot took 141 s against 21
   s.","Serious","These cells have no end dummies, which nothing in them needs, are extracted as capacitance alone, and
   are simulated with parallel fingers merged into one device (make merged).","The run times of CI and of the loop
   bench.","7, 12","Built. README 2.2 Switch and logic cells. fdota is extracted the same way (R35), listed since R46."
   "R34","On the design of 19:47, with the array's wiring, the stage settles to 0.0403 % at ss_hot (0.0642 % on 15:24),
   and the halved pair and the ff-sized design to 0.0822 and 0.0861 %, inside the 0.1 % row, so neither is
   caught.","Minor","None, because a design is never made weaker to catch a fault. The faults name the rows' schematic
   items, which pass without a layout.","The faults check.","10, 12","Open: mdac15:faults:half_input_pair_settling,
   mdac15:faults:ss_sized_from_ff (README 5.2 Planted sizing changes)."
   "R35","Magic's resistance extraction of fdota holds 72,783 resistors, 85 % in the vss and vdda tap rings, and the
   loop bench at tt on it had no operating point after 31 min.","Serious","Capacitance alone, each device's fingers
   merged, end dummies kept where they load a net, so a loop run takes 18 to 29 s.","The run times (README 8.5 Run
   times).","7, 12","Built. Wiring resistance in no bench (anistage:miss:ota_wiring_resistance, README 8.1 Extraction)."
   "R36","The OTA's wiring lowers the crossover by 12 to 15 % and β by 3.5 to 4.3 % against its schematic. The budget
   had none of it and read the extracted crossover 14 to 17 % fast.","Serious","The budget takes the half circuit's
   wiring of the summing, folding, output, pfet cascode and sense nodes by um of width. It sized the design of 01:48
   first and landed with R45.","make nodes, beside the budget's nodes, and the five-corner table.","3, 6","Built. README
   8.2 Node capacitances, 8.3 Figures at five corners."
   "R37","In the CMFB channel cmfb lay beside phi2 and sensen beside phi1, and with the extracted OTA the common mode
   sat 6.3 to 9.6 mV above vcmo, 0.4 mV inside the benches' 10 mV check.","Serious","The channel keeps the clocks beyond
   vcmo and gives each sense net the same neighbours as the
   other.","test_cmfb_channel_keeps_the_clocks_off_cmfb_and_the_sense_nets (test_ota.py) and the supply
   bench.","7","Built. A shift remains (anistage:miss:cmfb_channel_coupling, README 8.1 Extraction)."
   "R38","Each OTA input is coupled to its own output by 4.0 fF, a parasitic feedback capacitor of 0.53 % of Cf, and
   dg_pct moves from −0.098 % to −0.558 % at tt.","Serious","None yet. Input lanes next to the axis left 1.76 fF.","The
   residue bench with the extracted OTA.","7","Open: anistage:miss:input_output_coupling (README 8.4 Offset and gain
   error)."
   "R39","The extracted OTA raises the common-mode phase margin by 4.2 to 4.8°, through its output and CMFB
   nodes.","Minor","None. The margin rises, and the budget has no common-mode loop.","The loop bench.","3","Open:
   anistage:miss:cm_margin_extraction (README 8.3 Figures at five corners)."
   "R40","With the extracted OTA the stage settles to 0.0893 % at ss_hot against 0.0450 % on the schematic and the
   budget's 0.0499 %. The budget's settling time is 4.7 to 6.7 % fast at every corner, all of it the output node's
   wiring.","Serious","None yet. The figure is inside the 0.1 % row.","The settle bench on a deck holding the stage as
   its own subcircuit.","3, 11","Open: anistage:miss:settling_budget_output_wiring (README 8.3 Figures at five
   corners)."
   "R41","The planted sizing faults rebuilt the schematics, but the loop and noise benches simulated the product's
   extraction of the cells that the sizing draws.","Minor","Each sizing fault draws and extracts the cells again in its
   copy.","The faults check.","10, 12","Built."
   "R42","On the design of 01:48 the static case read 15.8 % (schematic OTA) and 15.6 % (extracted) below .noise at tt,
   voiding the met row. Its white 12.5 MHz source, stepping every 2 ns, carries neither the nfet cascode nor anything
   above 250 MHz.","Serious","The static case of R45.","The noise bench at tt.","11","Built. README 7.1 Noise at the
   held voltage."
   "R43","With the extracted OTA listed, the noise run at tt took 37.5 min alone on the machine, against 25 min in CI on
   the schematic, bringing CI within minutes of its 60.","Serious","R45's case takes about 25 min of processor time on 8
   threads where the old one took 25 min on one, and fdota is listed (R46).","The run time of CI.","12","Built. README
   8.5 Run times, 9 CI times."
   "R44","The noise bench integrated the OTA's pins to 10 GHz, but the next stage keeps its capacitors' voltage, which
   its switches and 1.5 pF a side filter at one pole. 36 % of the hold-phase power at the pins lay above 250
   MHz.","Serious","input_uvrms is read at the held voltage (next stage's bottom plates less its summing node), with
   input_pins_uvrms beside it, judged by no row. The budget reads the same
   voltage.","test_transfer_to_the_held_voltage_by_hand,
   test_feedback_and_sampled_noise_of_the_sized_design_against_the_benches (test_schematic.py),
   test_held_voltage_is_the_output_through_the_next_stage_sampling_pole_by_hand (test_budget.py), the five-corner
   table.","3, 11","Built. README 7.1 Noise at the held voltage."
   "R45","The static case stepped one white source at the OTA input every 2 ns and read the pins 90 ns into a period,
   missing the cascodes' noise and the next stage's pole, and its 80 us transient took 25 min of one core in
   CI.","Serious","A random current across each of the five device groups of each half at its held-voltage density, read
   from the next stage 40 ns into its hold, in 8 runs of 25 periods on one thread and seed each.","The noise bench at
   tt.","11","Built. README 7.1 Noise at the held voltage."
   "R46","The OTA was drawn but not listed in signoff/mdac15.toml, the budget left out its wiring, and each CMFB
   capacitor was one instance of m units, one mismatch sample for all its units.","Serious","fdota is listed with its
   merged extraction, signoff/fdota.toml is gone, the budget takes its wiring by um of width, and each CMFB capacitor is
   one instance a unit.","make nodes, sign-off's drawn checks and the five-corner tables.","3, 7, 12","Built. README 8.1
   Extraction."
   "R47","A random current source of ngspice-45 (trrandom on an I element) does not step unless a random voltage source
   steps too, and then stops partway through a run, so the first static runs carried no device noise.","Serious","Each
   group's current is 1 A/V of a random voltage source of its
   own.","test_held_step_carries_kt_over_c_through_an_rc_in_a_second_simulation (test_noise.py), kT/C within 6
   %.","11","Built."
   "R48","A current source reached as xota.outp names a port of fdota, for which ngspice makes a new, floating node, so
   the cascodes' sources were joined to nothing.","Serious","A port is reached through the net that the instance's pin
   joins.","test_every_random_source_of_the_static_case_joins_nets_that_exist (test_schematic.py).","11","Built."
   "R49","The first probes of the step, whose runs all repeated one seed (R51), read 2 ns steps as carrying 74 % of the
   hold-phase rms at the held voltage and 1 ns as 94 %.","Minor","Steps of 2 ns and 200 values, because the held step
   keeps 83 % of the hold-phase power at 2 ns and 91 % at 1 ns, and a period costs twice the processor time at 1
   ns.","The noise bench at tt.","11","Built. README 6 Schematics and benches."
   "R50","A period with random steps costs about 2.4 s of processor time at 2 ns and 4.8 s at 1 ns, against 1.1 s
   without, so 800 reads at 2 ns would take about 35 min of one core alone, more where runs share the
   cores.","Minor","The case reads 200 values, whose spread is known to about 5 %, in runs side by side on the
   cores.","The run time of CI.","12","Built. README 8.5 Run times, 9 CI times."
   "R51","ngspice keeps a deck's first .option seed, which sign-off's header sets, and no later .option seed, set
   rndseed or setseed moves the random sources, so the eight static runs repeated one sequence.","Serious","Each run
   includes a copy of the header with its own seed.","test_seeded_header_replaces_the_seed_or_adds_one and
   test_runs_of_two_seeds_differ_and_of_one_seed_repeat (test_noise.py).","11","Built."
   "R52","Each input of the drawn OTA coupled 4.03 fF to its own output, beside the pfet cascode's lane, a parasitic
   feedback capacitor that moved the residue bench's dg_pct from −0.098 % with the schematic OTA to −0.560 % with the
   extracted one.","Serious","The OTA's lanes run the folding nodes, outputs, pfet cascode sources, vss, inputs and vdda
   from the axis out, so that a supply lane stands on either side of each input. Each input couples 0.33 to 0.36 fF to
   either output, and dg_pct with the extracted OTA is −0.098 %.","make check-balance, which fails above 0.7 fF, with
   test_coupling_just_past_the_limit_fails and test_coupling_at_the_limit_passes (test_balance.py), and the residue
   bench at tt on the extracted OTA (signoff sim of 21:34).","7","Built. README 8.4 Offset and gain error."
   "R53","The merge kept unchecked any line that is not a transistor or a capacitor: an M card, a resistor subcircuit, a
   diode, a transistor missing its body net or a line of garbage.","Serious","Only transistors of the kit's thick-oxide
   models with four nets and capacitors are taken, and any other line is
   refused.","test_lines_that_are_neither_transistor_nor_capacitor_are_refused and test_garbled_lines_are_refused
   (test_merge.py).","7","Built."
   "R54","A schematic device or MiM unit that the extraction lacked disappeared from the merged netlist with no
   error.","Serious","Every schematic device must be found, and MiM units are counted against the
   schematic.","test_a_schematic_device_the_extraction_lacks_is_refused and
   test_mim_units_are_counted_against_the_schematic (test_merge.py).","7","Built."
   "R55","Any device with drain, gate and source on one net was taken for an end dummy, whatever its model and
   size.","Minor","A tied device is a dummy only where a device of its model, body, width and length has the tied net on
   its drain or source, as the finger beside a row's end dummy has.","test_end_dummies_stay_at_the_cell_level,
   test_a_tied_device_unlike_its_row_is_no_dummy and test_a_device_with_two_nets_is_no_dummy
   (test_merge.py).","7","Built. README 8.1 Extraction."
   "R56","test_balance.py unbalanced only outp against outn, and passed with foldp and inn compared with
   themselves.","Minor","Each pair is unbalanced in both orders, and a net compared with itself is
   refused.","test_each_pair_just_past_the_limit_fails_either_way, test_each_pair_just_inside_the_limit_passes and
   test_a_net_compared_with_itself_is_refused (test_balance.py).","7","Built."
   "R57","make nodes reported 0.0 fF and exited 0 for an extraction with no cmfb net.","Minor","A net without wiring
   fails with exit 2.","test_extraction_without_a_cmfb_net_fails (test_nodes.py).","7","Built."
   "R58","With one half's MiM units missing, the array's extraction read Cs of that half as 0.000 with 0 units and
   exited 0.","Serious","A capacitor without units, or a net without wiring, fails with exit
   2.","test_a_capacitor_without_units_fails (test_mim.py).","6","Built."
   "R59","The SPICE number reader read 1mil as 1e-3 and refused 2a, and only k had a test.","Minor","Every scale letter
   of SPICE is read, each with a test.","test_every_spice_scale_letter_is_read (test_mim.py).","7","Built."
   "R60","The skew measurement passed an enable that should stay low but sat at vddd for the whole run, because it
   looked only for crossings.","Serious","An enable that should stay low fails once it rises past vdd/2 at any time of
   the run.","test_enable_that_should_stay_low_and_is_high_fails (test_skew.py).","5","Built."
   "R61","Lesser gaps: balance.py and extracted.py failed when another subcircuit followed the cell, centroid.py crashed
   with an IndexError when no capm shape was a rectangle, test_skew's ngspice-error case passed without ngspice, the
   waveform reader's repeated-name check had no test, and skew's 10 % bound failed a spread of 10.000000000000066
   %.","Minor","Each is mended, and the spread is compared after rounding to 1e-6 of a percentage
   point.","test_another_subcircuit_after_the_cell_is_passed_over (test_balance.py),
   test_reader_takes_the_cell_among_other_subcircuits (test_mim.py), test_layout_without_a_rectangular_capm_is_an_error
   (test_centroid.py), test_ngspice_error_fails and test_missing_ngspice_fails,
   test_spread_at_the_limit_passes_and_just_past_fails (test_skew.py), test_repeated_vector_name_is_an_error
   (test_measure.py).","7","Built."
   "R62","The code had an import circle: cells.py took fingers and rows from the sizing, the table sweep took switch and
   gate parameters from cells.py, and the budget read the tables.","Minor","anistage/parameters.py holds what both need
   and imports nothing of the project, and a check finds any import circle.","test_project_has_no_import_circle and
   test_planted_circle_is_found (test_imports.py).","8","Built."
   "R63","Look-ups in weak inversion at a stored L and VSB (about 10 pA on 10 um of the pfet at ss and −40 °C) read gds
   up to 20.5 % high at VDS = 0.1625 V and the budget's VGS 2.2 mV low at 1.65 V. The tables of f7ef1ce read these
   points alike, and the budget reads the landed design's source gds up to 29 % high for the same
   reason.","Serious","Tables in 25 mV steps of VDS up to 0.5 V, read through a PCHIP of the logarithm, hold the points
   within 0.007 %, but on them the sizing finds no design, so they stand on branch lookup (0a262c4) and the case is a
   listed miss.","test_weak_inversion_look_ups_match_operating_point (test_gmid.py), an expected failure.","9,
   10","Open: anistage:miss:weak_inversion_lookup. README 4 gm/ID tables."
   "R64","The committed schematics and symbols followed `make sizing`, whose file is bit-exact only on one numpy, scipy
   and processor type, so the rebuilt check could fail on another machine with nothing changed. With other OpenBLAS
   kernels or numpy paths the sizing found no design at all.","Serious","Every view is built from the committed
   design/mdac15.json, which names its generator, and `make check-design` holds a fresh sizing to it within 1e-5
   relative, with counts exact.","test_width_current_and_capacitance_just_past_the_tolerance_fail,
   test_counts_are_held_exactly and test_committed_file_names_its_generator (test_reproduce.py), and make check-design
   in CI.","8, 10","Built. README 5 Budget and sizing."
   "R65","This review had grown to about 1,000 lines, most of them run details in the table's cells.","Minor","Each row
   holds its case, severity, fix and covering test or run in a sentence or two, and the run details stand in the README
   sections that hold the figures.","This document.","15","Built."
   "R66","ngspice's .options klu, a possible lever for CI's time, takes more time steps and runs several times longer
   than the default solver on the settle deck.","Minor","It is not used. On the settle deck at ff_hot it had simulated
   1.81 us of the run's 5.25 us after 32 min, where the default solver ran the whole deck in 3 min 23 s beside
   it.","Probe runs of 2026-12-22 from 21:45.","12","Not adopted. README 9 CI times."
   "R67","In the first drawing of the stage the bias input's lane ran beside phi1e's and its track beside phi1's (6.2 fF
   to phi1e), and the supply bench at ss_hot read the output common mode 17.5 mV below vcmo on the extracted stage,
   where removing only the bias input's couplings left 3.6 mV.","Serious","ibias runs between vcmi and vcmo in the
   channel and on its lane, and its port column lies outermost beside vcmo's. The supply bench at ss_hot reads 3.57
   mV.","test_bias_input_runs_beside_no_clock (test_stage.py) and the supply bench on the extracted stage.","7","Built.
   README 10 The drawn stage."
   "R68","In the first drawing of the stage the array's vss buses, which tie its dummies, were not reached, and LVS
   passed, because it drops MiM units with both plates on one net.","Serious","The stage finds each vss bus of the
   turned array and carries it to the switch row's vss strap. The merge refuses MiM units that the schematic lacks,
   which is how the floating dummies were seen.","test_mim_units_are_counted_against_the_schematic (test_merge.py) and
   make merged on the stage.","6, 7","Built."
   "R69","The outputs' runs of 0.4 um carried the feedback current to Cf through about 77 Ω of met2, met3 and vias
   between the OTA and the cfp switch, from the drawn lengths and the kit's sheet resistances, beside the plate switch's
   140 Ω.","Minor","The outputs' run above the OTA, their lanes and their tracks are 1.2 um wide, narrowed only under
   the summing node's column, which leaves about 28 Ω, and the coupling to the summing node stays within 0.7 fF.","make
   check-balance on the stage, and the settle bench at ss_hot with the estimated resistances put in the merged
   extraction.","7","Built. README 10 The drawn stage."
   "R70","The extracted stage settles to 0.131 % at ss_hot, against 0.0245 % on its schematic and the 0.1 %
   row.","Serious","None yet. Each output carries 485 fF of wiring, 288 fF of it in the OTA, where the budget holds 30
   fF of the stage's, and the study of the extracted stage finds the node that moves the figure.","The settle bench on
   the extracted stage (signoff run of the stage's spec from 22:43).","3, 7","Open: mdac15:spec:settling. README 10.1
   Rows on the extracted stage."
   "R71","In 4 of the 30 samples at tt the extracted stage's output common mode sits 10.5 to 12.2 mV from vcmo where the
   settle bench reads it, past the bench's 10 mV check, so those runs give no value.","Serious","None yet. The
   common-mode error adds the OTA's own 3.6 mV to the reference's mismatch with the halves.","The settle bench over 30
   samples on the extracted stage (signoff run of the stage's spec from 22:43).","4, 11","Open: mdac15:spec:settling_mc,
   anistage:miss:cm_accuracy."
   "R72","With the stage's layout listed, its spec step took 33 min and 154 min of processor time beside another run,
   and the faults' clean reference runs every corner row of the extracted stage on one core (27 min for its loop,
   settle, residue, noise and supply runs), which takes CI past its 60 minutes.","Serious","signoff/stage.toml runs the
   stage's drawn checks in CI, and signoff/mdac15.toml keeps the benches on the stage's schematic until the benches are
   fast enough.","signoff run --only faults of 23:34 on the stage's branch.","12","Open: anistage:layout:stage. README
   10.1 Rows on the extracted stage."
