=========================================
Design review of the 1.5-bit MDAC stage
=========================================

----------
1. Design
----------

mdac15 is one fully differential, capacitor-flip-over 1.5-bit MDAC stage of a
pipelined ADC at 10 MS/s and 3.3 V, built from SKY130 thick-oxide devices and
MiM capacitors. It contains a folded-cascode OTA (fdota) with switched-capacitor
CMFB, and Cs/Cf swap switches for background calibration of the capacitor
mismatch. The review of the plan came before design work and drew only on the
requirements and the plan. It worked cases through normal operation, through
limits, errors and mode changes, and recomputed the budgets.

Today the design holds its primitive cells with their layouts, the budget and
sizing, and the generated schematics of the stage and its cells with the loop,
noise, supply, residue, settle, startup and capmatch benches, run on the
schematic at every corner and over 30 samples at tt. The capacitor array,
the stage's switch cells and the OTA are drawn and signed off as cells. The
stage has no layout yet, so no row is met after extraction. Each part that a fix
below still needs stands as a row
of the open-items list (signoff/pending) until it is built, and the tables name
that row. A run named below without a date is one of 2026-12-20, on the design
of the `make sizing` run of 23:22; the runs of 2026-12-21 carry their date.

Plan sections refer to *anistage: 1.5-bit MDAC stage on SKY130 thick-oxide
devices*.

--------------------
2. Serious findings
--------------------

The serious findings of the review are listed in the table below, with the fix
now in the plan and what will cover each one.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - S1
     - The CMFB control node has no DC path in a static analysis, because it
       touches only capacitors and gates. Gain, phase margin and noise would
       be read with the outputs near ground, and a transient starts about
       33 refreshes (3.3 us) away from steady state.
     - Serious
     - fdota brings out its control node as pin cmfb. The .op, .ac and .noise
       benches drive it from a bench-only common-mode servo through dc=1k,
       ac=1e15. Transients start from an .ic taken from the sizing, run
       10 warm-up periods and fail if the output common mode is more than
       10 mV from vcmo.
     - The startup row at ss_cold and ff_hot (≤ 10 mV at 5 us), and a bench
       test that fails on a floating control node.
     - 2.1, 4, 11
     - Built. fdota brings out cmfb, and the loop and noise benches servo it
       and stop with "operating point failed" when the output common
       mode is more than 10 mV off
       (test_floating_control_node_stops_the_loop_bench). The supply
       bench starts from an .ic on cmfb and the outputs and voids its
       figure past 10 mV
       (test_failed_common_mode_check_stops_the_bench). Its runs end 0
       to 6 mV from vcmo. The startup bench is not built yet:
       mdac15:spec:startup.
   * - S2
     - Load, feedback factor and switches are understated. With the
       input-pair Cgg, Cp is 0.3 pF, β is 0.43 and C_L,eff is 3.0 to 3.25 pF
       instead of 2.5 pF. A 10/0.5 um thick-oxide gate adds 1.5 ns to τ and
       costs about 23° of phase margin. At 1.3 mS the error at 40 ns is
       0.33 % to 0.6 %.
     - Serious
     - Every load term is taken at MiM high, and Cp is iterated with the
       pair width. Each switch in the loop gets Ron·C ≤ 0.3 ns at ss_cold, and its
       poles enter the phase-margin estimate. Settling uses a two-pole step
       response at that margin, which asks for about 1.8 mS per side.
     - A budget test against a hand-worked case, and the settling and
       phase_margin rows.
     - 3, 10, 15
     - Built in the budget. The hold loop is a nodal network in which each
       switch is an RC branch, the input pair's gate-drain capacitance
       is multiplied by the folding node's swing, and the margin is read
       at the OTA output as the loop bench reads it. β and the sampled
       kT/C agree with a hand calculation and with the loop and noise
       benches within 10 %
       (test_feedback_and_sampled_noise_of_the_sized_design_by_hand and
       its pair against the benches). The README, Section 7, holds every
       figure against the benches at every corner.
   * - S3
     - The slew relation I_tail/(2·C_L) holds only while the folded branch
       carries enough current. At 0.6 mA the branch carries about 100 uA,
       which gives 31 V/us into 3.25 pF, 16 ns of slewing and 0.40 % error.
     - Serious
     - Slew is taken as min(I_tail, I_fold − I_tail/2)/C_L,eff at MiM high,
       with the branch current as a sizing variable. The total current comes
       to about 1.1 mA, inside the current row.
     - A budget test, and the settling row at ss_hot.
     - 3, 10
     - Built. The settle bench showed that the two sides slew on unequal
       currents, so the slew rate is now their mean with the branch held at
       no less than half the tail (R12). The sizing lands at 0.81 mA of OTA
       current and 1.04 mA in all (make sizing of 2026-12-21 at 15:24).
       The stage settles to 0.0642 % at ss_hot on the schematic
       (signoff run of 2026-12-21 at 15:24). The row waits for the
       layout: mdac15:spec:settling.
   * - S4
     - Static and dynamic errors share one accuracy budget. At A = 2000 and
       β = 0.43 the static error is 0.12 %, and the settling error adds to
       it. The settling row measures against the final value, so only the
       budget sees the sum.
     - Serious
     - The budget module prints the static, dynamic and total error, and the
       behavioural pipeline takes the total from the extracted stage. The
       specification rows are unchanged.
     - A budget test, and the pipeline bench.
     - 3, 13
     - Built in the budget: make sizing prints the static, dynamic and total
       error (0.065, 0.050 and 0.115 %). On the schematic the residue fit
       of settled levels reads δg of -0.074 to -0.108 % over the corners
       (signoff run of 2026-12-21 at 15:24), above the budget's static
       error of 0.049 to 0.065 %, because the fit takes every gain error
       and not only the OTA's. The settle bench reads the dynamic part. The
       pipeline is not built yet: anistage:pipeline:model.
   * - S5
     - A planted sizing fault can stay inside the sizing margin. With ibias
       fixed, gm of the PMOS input device moves only 1.7 % between ss and ff
       at 125 °C, and gain moves the safe way. Halving the input pair cuts
       gain by only 2.7 to 3.3 dB.
     - Serious
     - The budget module applies each planted change to the sized design,
       evaluates it with the right tables and prints the predicted figures.
       Each fault entry names the one row that its prediction crosses. A
       fault that crosses no row still stands and is listed as
       anistage:miss:NAME with those figures. Margins are never cut.
     - The sign-off faults check, and the predictions printed in the sizing
       report.
     - 10, 12
     - Built. make predictions applies each planted patch to a copy, builds it
       by the narrowest target and evaluates it with the right tables
       (tests on a patch that does not apply and a copy whose build
       fails). On the design of 2026-12-21 at 15:24 ss_sized_from_ff and the
       halved pair are predicted to settle to 0.112 and 0.105 % at ss_hot,
       crossing the settling row, and on the schematic they settle to 0.130
       and 0.129 %, so sign-off catches both (signoff run of 15:24). The
       halved pair keeps 71.3 dB of gain (69.8 dB predicted), so
       half_input_pair_gain is listed,
       anistage:miss:half_input_pair_gain_prediction, and pending until the
       stage has a layout, because its row fails without the fault until
       then.
   * - S6
     - Sign-off would run twice and CI would not fit. make ended in signoff
       run and CI ran it again (about 93 min), and a fault rebuilt with make
       would nest a sign-off. About 200 transients on the extracted stage
       leave about 20 s each on 2 cores.
     - Serious
     - make build stops at the views, and CI runs sign-off once. Fault builds
       use the narrowest target. The four settle cases share one transient
       and the static noise check runs at tt only. The target is 20 min on
       8 cores.
     - CI times recorded in the README at every issue.
     - 8, 17
     - CI runs make test and then make, with sign-off once. The fault builds
       use make design and make layouts. Times are in the README,
       Section 8.
   * - S7
     - The common-mode loop is probed in the wrong place. With the CMFB
       inside a flat fdota, a probe at its outputs leaves the common-mode
       loop closed, so cm_phase_margin_deg has no crossover. In phi1 the
       outputs see only 0.3 to 0.4 pF, and the crossover moves 7 to 10 times
       higher.
     - Serious
     - fdota has CMFB sense pins (sensep, sensen), joined to the outputs at
       stage level. The probe is placed between the outputs and the sense
       pins in both phi1 and hold, and the worse margin is printed.
     - The cm_phase_margin row on the loop bench.
     - 2.1, 4, 11
     - Built. fdota has sensep and sensen, joined to the outputs in mdac15. The
       loop bench opens the common-mode loop between the OTA outputs and
       the sense pins in hold and in phi1 and prints the worse: 67.7 to
       77.3 deg on the schematic (signoff run of 2026-12-21 at 15:24).
   * - S8
     - The static noise check cannot be built on the flat stage, where the
       OTA input and the summing node are one net. trnoise does not repeat,
       and 200 samples give a 5 % standard error, so a 15 % window fails
       about 1 % of runs.
     - Serious
     - The check runs at tt on the composed bench, with trrandom sources at
       fdota's input pins and 800 held residues (2.5 % standard error).
     - The static case of the noise bench.
     - 11, 15
     - Built. The noise bench runs the static case at tt on the composed stage
       with trrandom sources, 800 held residues. input_uvrms is void when
       the two differ by more than 15 %
       (test_static_case_voids_the_noise_figure_just_past_its_limit). With
       the real next stage it differs by 15.8 % at tt and voids the figure
       there: R24.
   * - S9
     - The project rows cm_phase_margin and startup had no locked open-items
       row, and a locked list takes no new rows. The review also asked for
       locked rows of their own for ROW/schematic items.
     - Serious
     - mdac15:spec:cm_phase_margin, mdac15:spec:startup and anistage:miss:*
       are in the locked list. ROW/schematic items get no fix, because the
       lock comparison accepts ROW/schematic under the locked ROW.
     - The lock comparison of signoff/pending.
     - 12
     - Rows present in the locked list.

-----------------
3. Minor findings
-----------------

The minor findings are listed in the table below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - M1
     - Above 100 units per capacitor, one missing Cs unit is inside the 1 %
       tolerance of LVS.
     - Minor
     - At most 50 units per capacitor. The schematic takes the unit count
       from the sizing, never from the layout.
     - The cs_unit_missing fault, which must fail lvs.
     - 6, 12
     - At most 50 units in the sizing's bounds, and the design file and the
       generator refuse more (test_unit_count_above_fifty_stops). The
       cs_unit_missing fault leaves one Cs unit out of the layout of 10 and
       fails lvs (signoff run of 2026-12-21 at 21:04).
   * - M2
     - Estimator jitter is a large share of a 0.25 % mismatch. With
       ε = 2^−22 the time constant is about 15 M samples and the jitter about
       0.04 % rms.
     - Minor
     - The convergence test injects δC of ±2 % and ±3 % with δg of ±0.2 %,
       runs 2^26 samples and holds the final estimate within 5 % of
       (1 + δg)·δC.
     - The convergence test, which the eps_sign fault must fail.
     - 12, 13
     - Not built yet. anistage:pipeline:estimator
   * - M3
     - A 1 mV settling error is of the order of the error that ngspice's
       default reltol allows.
     - Minor
     - reltol=1e-4 is set for sign-off. One run that halves reltol and the
       time step must move settle.error_pct by less than 0.01 %.
     - That settle bench run, recorded.
     - 12
     - Built. On the design of 03:09, at ss_hot, settle.error_pct was
       0.0554 % with reltol=1e-4 and a 2 ns step, and 0.0590 % with both
       halved (--at fine=1), 0.0036 % apart (signoff sim that ended
       2026-12-21 at 03:16). The transient decks and the static noise case
       now set reltol=1e-3, which halves their run time: on the design of 08:03 the settle deck at
       ss_hot gives 0.0573 %, and 0.0616 % with reltol and the step halved,
       0.0043 % apart (ngspice runs of the sign-off deck, 2026-12-21 at
       08:24 and 08:44). The settle bench now takes fine steps where it
       settles (R19), and with every step and reltol halved its figure moves
       by 0.00005 % of full scale at ss_hot.
   * - M4
     - The DC-closing resistor of the loop bench biased the summing node at
       1.65 V instead of vcmi.
     - Minor
     - A (vcmi − vcmo) source is placed in series with the resistor.
     - The loop bench.
     - 2.1
     - Built in the loop and noise benches, where each DC-closing resistor has
       a (vcmi - vcmo) source in series.
   * - M5
     - Magic's resistance extraction can fail on the capacitor array, a cell
       with no MOS.
     - Minor
     - Parasitics are "c" for the capacitor array and "rc" for every other
       cell.
     - The sign-off pex of the array.
     - 12
     - Built. caparray has parasitics = "c" and passes pex (signoff run of
       2026-12-21 at 21:04).
   * - M6
     - The noise budget left out the hold-phase switches and the MiM-low
       corner.
     - Minor
     - Both terms are added. The budget then gives 114 to 120 uVrms at
       ff_hot.
     - The noise row.
     - 2.1, 3
     - Built. The budget has the hold switches and MiM low at the ff corners
       (129.9 uVrms at ff_hot, R17). The noise bench reads 132.4 uVrms there
       and reports what it left out (left_out_uvrms, 1 to 8 uVrms).

-----------------------------------
4. Findings after the first landing
-----------------------------------

The cases below came after the first landing, from a second reading of the plan
and from measuring the design. They are listed in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - R1
     - The settle bench reset the next stage every cycle, while in a pipeline
       it holds the previous residue. Its capacitors push the output
       0.33 V the wrong way when phi2 rises, so a stage that prints 0.1
       % settles to about 0.18 %.
     - Serious
     - Every transient bench clocks the next stage in antiphase, and each full-
       scale residue is measured in the cycle after the opposite one.
     - The settle bench.
     - 2.1, 11
     - Built. On the design of 03:09, at ss_hot, the stage settled to
       0.0554 % with the next stage in antiphase and to 0.0186 % with it
       always sampling (--at old_clocking=1), three times less (signoff run
       of 2026-12-21 at 03:13 and signoff sim that ended at 03:18). On the
       design of 15:24, with the settle bench's fine windows, it settles to
       0.0642 % and 0.0223 % (signoff run of 15:24 and signoff sim that
       ended at 15:51).
   * - R2
     - The phi1 common-mode probe loaded the outputs with a sampling next
       stage, which is absent in phi1, and so read the margin at a
       crossover several times too low.
     - Serious
     - The phi1 probe puts the next stage in hold, leaving its open input gates
       and the comparators.
     - The cm_phase_margin row.
     - 2.1, 11
     - Built. At ss_hot the phi1 crossover is 46.2 MHz with the next stage
       holding and 12.4 MHz with it sampling, and the margin 78.3
       against 87.7 deg (loop bench with --at next_samples=1, 2026-12-21).
   * - R3
     - The budget predicted settling 1.5 times faster than a second simulation
       of its own design. Switch RC branches lumped into pure poles gave
       a margin of 72 to 78 deg where the loop had 87 to 89, and that
       margin turned into an equivalent second pole gave a faster closed
       loop than the one-pole loop the circuit is.
     - Serious
     - The loop is a nodal network with each switch an RC branch, and settling
       was held no faster than the one-pole loop at the predicted
       crossover until the network's own response was held to the bench
       (R26). The sizing was run again.
     - test_network_step_of_a_one_pole_loop_by_hand,
       test_second_pole_at_80_degrees_settles_faster_than_one_pole_by_hand
       and the loop and settle benches.
     - 3, 10
     - Built. The budget reads the loop bench's crossover within 2 % and its
       margin within 0.4 deg at every corner, and the settle bench's time
       to 0.05 % within 3 % (README, Section 7, signoff run of 2026-12-21 at
       15:24). The floor is gone: R26.
   * - R4
     - The planted ff-for-ss sizing was a switch in the product, a table
       override that make sizing ran every time.
     - Serious
     - The override is gone. Each planted change is a patch in tests/faults
       that make predictions applies to a copy.
     - test_every_planted_sizing_patch_applies,
       test_patch_that_does_not_apply_fails and
       test_copy_whose_sizing_fails_fails.
     - 10
     - Built.
   * - R5
     - The look-up interpolated linearly between eleven stored lengths while
       the sizing treats L as continuous. The models are binned in L and
       step by up to 16 % at a bin edge, and between stored lengths the
       look-up was off by up to 79 % in id.
     - Serious
     - 22 stored lengths, each edge from 0.6 to 2 um stored on both sides, and
       a cubic spline in 1/L of the logarithm inside one bin. The sizing
       holds each group's L inside one bin.
     - 40 cases in test_gmid.py against direct operating points, within 2 % in
       id and gm and 5 % in gds.
     - 9
     - Built. The worst error between stored lengths is 1.1 % in id, 1.0 % in
       gm and 2.3 % in gds.
   * - R6
     - The guard_ring_removed patch dropped the tap and left the ring's
       contacts and metal.
     - Minor
     - The patch removes every layer of the ring and takes the driver's source
       and vddd to the switch pfet's ring.
     - The faults check.
     - 7
     - Built. The faulted layout passes DRC in KLayout and Magic and passes
       LVS, and only the guard-ring check reports it.
   * - R7
     - Found on the schematic: the input pair's gate-drain capacitance,
       multiplied by the folding node's swing of three to four, made β
       0.36 where the budget had 0.39.
     - Serious
     - The network couples the summing node to the folding node through Cgd,
       and β is read at the crossover with the loop closed.
     - test_feedback_and_sampled_noise_of_the_sized_design_against_the_benches.
     - 3
     - Built.
   * - R8
     - Found on the schematic: the budget's gain left out the folding node's
       share of the signal current (1.2 dB), and assumed 100 mV of
       headroom at every corner where the bias diodes give 40 to 95 mV
       more at the hot corners.
     - Serious
     - The gain takes the current division at the folding node, and the cascode
       levels at each corner come from the diodes that the sizing corner
       designs.
     - The ota_gain row and the loop bench.
     - 3, 10
     - Built. The budget read the gain 0.3 dB high to 1.0 dB low on the
       design of 2026-12-20. On the design of 2026-12-21 at 15:24 it reads
       it 1.2 to 2.2 dB low: anistage:miss:gain_budget_low.
   * - R9
     - Found on the schematic: the bias had narrow diodes and replicas of other
       finger widths, outside the model bin of the tables, and slices
       rounded to whole fingers put 17 % more current in the branch and
       moved the CMFB balance by 14 mV.
     - Serious
     - Every analog finger is 7 to 15 um wide, replicas are slices of the main
       devices' fingers, sinks are matched to their slices within 1 %,
       and vbn comes from nfet source fingers fed as a half feeds its
       fingers, four of them since R15.
     - test_bias_slices_share_the_main_fingers and the supply bench.
     - 4
     - Built. The supply bench ends 0 to 6 mV from vcmo at every corner.
   * - R10
     - Found on the schematic: 2 um CMFB gates injected enough charge into
       2-unit capacitors to move the output common mode by 36 to 65 mV.
     - Serious
     - 0.5 um CMFB gates, and C1 and C2 of 4 and 2 units.
     - The supply bench's common-mode check.
     - 4
     - Built. C1 and C2 are now 6 and 4 units with 1 um gates (R23). The
       output common mode still sits about 9.5 mV higher in phi1 than at
       the end of hold: anistage:miss:cm_phi1_offset.

   * - R11
     - Found by the settle bench: the output short opened with phi1, so the OTA
       ran open loop through the 2 ns gap before phi2 and its outputs left
       for the rail the wrong way, up to 1 V differential, before Cf closed.
       The stage settled to 0.168 % at ss_hot.
     - Serious
     - The short is driven by the complement of phi2, decoded in ctrl, so it
       holds the outputs through both gaps and opens as Cf closes.
     - The settle bench.
     - 5, 11
     - Built. The same design then settled to 0.094 % at ss_hot.
   * - R12
     - The budget's step and slew did not match the settle bench. The next
       stage's held charge adds about 0.6 of a step to the travel, and the
       two sides slew on unequal currents, whose mean sets the differential
       rate. A bare mean let the sizing drop the branch to a quarter of
       half the tail, and the cascode then cut off while slewing and the
       output common mode ran 15 to 27 mV off.
     - Serious
     - The travel includes the next stage's share of the output capacitance,
       the slew rate is the mean of the two sides, and the branch is held
       at no less than half the tail.
     - test_slew_rate_by_hand, test_held_share_by_hand and the settle bench.
     - 3, 10
     - Built.
   * - R13
     - Found by the residue bench: the summing-node switches, 68.7 um a device,
       injected charge that the plate switches' signal-dependent resistance
       divided unevenly, so the residue bent by up to 4.3 mV from the line
       fitted by the residue equation. An ideal summing-node switch, or
       ideal plate switches, took it away. A switch of a seventh of the
       width left a straight line.
     - Serious
     - The summing-node switch is sized for 0.75 ns with both capacitors at
       vcmi, about 10 um a device.
     - The residue bench.
     - 5, 10
     - Built.
   * - R14
     - With the smaller summing-node switch the next stage's top switch and
       capacitors form a doublet in this stage's load. It lifts the
       crossover and the phase margin while it slows the tail, which the
       pole models cannot see. The budget also took the summing-node
       switch's resistance at 2.15 V, where it is two to three times that
       at vcmi.
     - Serious
     - Settling also follows the step response of the hold network from its
       modes, and the summing-node switch's resistance is taken at vcmi.
     - test_network_step_of_a_one_pole_loop_by_hand and
       test_doublet_of_the_next_summing_node_switch_slows_the_tail.
     - 3, 10
     - Built.
   * - R15
     - Found by the settle bench over 30 samples: one sample held its output
       common mode 12.3 mV from vcmo where the bench reads. Two parts add.
       The reference that gives vbn, one nfet source finger, differed from
       the halves by 3.2 mV sigma, most of it the current of its tail
       slice. A common-mode transient of the hold phase, still about
       4.5 mV at 40 ns at tt, came on top.
     - Serious
     - vbn comes from four nfet source fingers fed as a half feeds them,
       which cut the sigma to 1.7 mV in the loop bench's operating points.
       The transient is not mended. A C1 of 12 units cut it to 1.7 mV at tt
       but dropped the common-mode margin to 52 to 60 deg, on a sizing that
       R16's first attempt had moved as well. C1 is now 6 units for R23.
     - The settling_mc row and test_bias_slices_share_the_main_fingers.
     - 4, 11
     - Built. Over 30 samples every one settles, and the common mode where
       the bench reads lies between -6.2 and +6.5 mV (signoff run of
       2026-12-21 at 15:24). The hold-phase transient remains:
       anistage:miss:cm_accuracy.
   * - R16
     - Found by the settle bench: the budget read settling 8 to 13 % slow at
       the fast corners, where the margin is 80 to 82 deg. There the closed
       loop's slowest pole lies 1.2 to 1.3 times above the crossover, so
       the budget's floor, the one-pole loop at the crossover, is slower
       than the loop.
     - Serious
     - Tried: settling from the network's own response alone. The sizing then
       moved to 72 to 77 deg and 0.87 mA. The budget read 0.049 % at
       ss_hot where the bench gave 0.172 %, and 0.077 % with C1 put back to
       4 units, so the network's response is optimistic at lower margins.
       Tried again with the margin held at 80 deg: the stage settled to
       0.058 % at ss_hot at 1.05 mA, but the sizing widened the nfet
       source, whose gate load slowed the common-mode loop until the
       benches' 10 mV check failed at ss_cold and ff_hot. The budget has
       no common-mode model, so the floor stays. The simulated slew rate
       is 3 to 6 % below the budget's, one known optimistic part.
     - test_second_pole_at_80_degrees_settles_faster_than_one_pole_by_hand
       and the settle bench.
     - 3, 10
     - Closed by R26, once R22 gave the network the cascodes' charge.

------------------------------------------
5. Findings of the review of the benches
------------------------------------------

The second review took apart the two figures with the thinnest margins, the
noise at ff_hot and the settling at ss_hot, and its four findings are R17 to
R20. Repairing them found R21 to R25. A run named in this section is one of
2026-12-21 on the design of the `make sizing` run of 15:24 (1.043 mA), and the
signoff run of 15:24 is the one that every figure below comes from unless
another is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - R17
     - The budget's hold-phase noise had no term for the cascodes and
       referred the pfet source's noise through the folding node's transfer.
       At ff_hot it read 128 uVrms where the noise bench read 143, the whole
       gap in the hold phase.
     - Serious
     - Every device group's drain noise (input pair, nfet source, both
       cascodes, pfet source) and 4kT/Ron of the closed plate switches is
       taken through its own transfer in the closed hold network and
       integrated from 12.5 kHz to 10 GHz, as the bench integrates. The
       network gained the pfet cascode's source node, so that the pfet
       source and cascode have their own transfers.
     - test_cascode_noise_of_one_cascode_by_hand (with and without the
       folding node's pole) and
       test_pfet_source_reaches_the_output_through_its_cascode_by_hand, and
       the README's table of noise by device group.
     - 3
     - Built. The budget's hold-phase noise lies within 3.5 % of the bench's
       at every corner (tt 4600 against 4747 uV²). By group at tt and ff_hot
       the input pair and the nfet source agree within 1 %, the cascodes
       read 7 to 11 % low and the plate switches 16 to 19 % high.
       anistage:miss:noise_budget_low is dropped.
   * - R18
     - The noise bench loaded the output with the next stage's MiM
       capacitors alone, so its loop crossed over 25 % higher than the loop
       bench's, and sign-off noted kit devices in its deck.
     - Serious
     - The noise bench holds the loop bench's next stage, a second mdac15
       sampling with 50 fF a side, antiphase in the static case. Its
       devices' noise is left out of the figure (load_uvrms reports it). The
       deck carries the loop bench's probe at the OTA output.
     - noise.loop_ugf_mhz and noise.loop_pm_deg against loop.ugf_mhz and
       loop.phase_margin_deg at every corner.
     - 11
     - Built. The two decks give the same crossover and margin to five
       digits at every corner, and sign-off no longer notes kit devices in
       any deck.
   * - R19
     - The settle figure moved with the largest time step (0.0570, 0.0615 and
       0.0623 % at 2, 1 and 0.5 ns), and its final read sat on the next
       stage's phi1e edge.
     - Serious
     - The trapezoidal rule over-damps a decay by about (h/tau)^3/12 a step,
       so the settle bench forces steps of at most 0.25 ns from 5 ns before
       phi2 rises to 50 ns after it in each measured case, and 5 ns
       elsewhere. Every read of the residue, settle, supply and startup
       benches lies 5 ns or more from every edge of both stages: the final
       read is 9 ns before the next stage's phi1e falls, and the residue is
       read 90 ns into a phi2 of a whole period.
     - test_every_read_lies_clear_of_every_edge_of_both_stages,
       test_read_within_five_ns_of_an_edge_is_refused (4.99 and 5.01 ns,
       both sides) and the settle run with fine=1.
     - 11
     - Built. At ss_hot the figure reads 0.04899 % with 0.5 ns windows,
       0.04989 % with 0.25 ns and 0.04994 % with every step and reltol
       halved (signoff sims of 14:50 to 14:53 on the design of the sizing of 14:49), so the
       signed figure moves by 0.1 % of itself when halved.
   * - R20
     - The sizing's result depended on its start by 4 to 11 % in current.
     - Serious
     - The sizing runs from a fixed list of three starts (the plan's generic
       start, a start of strong sources and a weak cascode, and one near an
       earlier optimum), each in a process of its own on one thread, and
       keeps the least current.
     - test_least_current_start_is_kept_in_either_order and
       test_no_start_with_a_design_names_every_start.
     - 10
     - Built. The generic and the near start give 1.1626 mA of budget
       current and the third 1.2229 mA. anistage:miss:sizing_local_optimum
       is dropped.
   * - R21
     - Found by the noise breakdown: the look-up blended curves of two stored
       VSB at one VGS. For a cascode in moderate inversion at VSB = 0.3 V
       that put id 30 to 120 % high, so on the design of 13:16 the budget
       took the nfet cascode's gm + gmb 19 % low at tt and read the gain
       1.0 to 1.3 dB low.
     - Serious
     - Curves of two stored VSB are read at the same overdrive, each at
       VGS - vth(VSB) plus its own threshold, and then blended. The noise,
       swept at VSB = 0 alone, is read there at the same overdrive.
     - test_look_ups_between_stored_bulk_biases_match_operating_point
       (within 3 % in id, gm and gmb) and
       test_bulk_interpolation_of_a_shifted_curve_by_hand.
     - 9
     - Built. On the design of 13:16 it brought the budget's gain from 1.0 to
       1.3 dB to 0.3 to 0.4 dB below the loop bench. On the design of 15:24,
       whose nfet cascode runs at gm/ID 15.8, the budget reads the gain 1.2
       to 2.2 dB low again: anistage:miss:gain_budget_low.
   * - R22
     - Found by the noise breakdown: the hold network took the nfet
       cascode's whole gate capacitance to ground at the folding node and
       gave its drain none of the channel charge that a swing of its source
       moves. Its transfer from the folding node to the output fell to a
       ninth of the bench's at 1.3 GHz, and the input pair's and the nfet
       source's noise read 14 % low.
     - Serious
     - The tables hold the source capacitance (css with cgso and the source
       junction) and the drain charge per volt at the source (cds). The
       folding node takes the cascode's css, and its drain takes cds times
       the node's swing, and the pfet cascode the same at its source node.
     - The README's transfer and noise comparison, and the settle bench's
       time to 0.05 %.
     - 3, 9
     - Built. The network's transfers match an AC injection in the bench
       within 5 % up to 1.3 GHz. With it the network's own step response
       reads the settle bench's time to 0.05 % within 2.5 % at every corner.
   * - R23
     - Found by the repaired sizing: each transient starts its CMFB node at
       the nfet source's gate level at tt, hundreds of mV from the level
       that balances a half at the slow and fast corners, and C2 of 2 units
       against C1 of 4 refreshed a third of the error a period. The common
       mode was still 10.6 and 11.8 mV off at ss_cold and ff_hot where the
       benches read.
     - Serious
     - C1 of 6 units and C2 of 4, which refresh 40 % of the error a period,
       and CMFB gates of 1 um, which share C2's charge within a few ns
       (0.5 um gates left a slow tail that cost the settle bench 0.025 % at
       ss_hot with C2 of 3 units).
     - The benches' 10 mV check at every corner and over 30 samples.
     - 4, 11
     - Built. Probes of 14:15 to 14:35 on the design of the sizing of 14:01
       compared ten variants of C1, C2, the gates and the
       share of the nfet source on the control node. The common mode where the benches read lies between the
       figures of the README, Section 7.
   * - R24
     - Found with the real next stage: a third of the hold-phase noise
       power lies above 250 MHz, the cascodes' almost whole, and the static
       case's white source at the OTA input and its 2 ns random steps carry
       neither. It reproduces about a third of the hold-phase noise and
       reads 15.8 % below the .noise figure at tt, past its 15 %, so the
       figure at tt is void.
     - Serious
     - Not mended. Random steps short enough to carry the cascodes' noise
       would make the 80 us transient several times longer than CI allows.
     - The static case of the noise bench.
     - 11
     - Built with R45 (Section 8), which carries a random current at each
       device group and reads where the next stage holds the residue.
   * - R25
     - Found by the repaired sizing: a bias sink was whole reference fingers
       matched within 1 % to a whole number of a group's fingers, so a finger
       current of 12.7 uA needed 90 uA to match, and the bias network's
       current moved by 0.14 mA with the finger counts.
     - Minor
     - A sink may also be one device of the width that its slice's current
       asks, at least one reference finger wide, and the least current that
       matches is taken.
     - The supply bench.
     - 4
     - Built. The pfet source and tail gates now take 12.7 uA each.
   * - R26
     - R16's floor, the one-pole loop at the crossover, read the fast
       corners 11 to 14 % slower than the settle bench, where the repaired
       network read them within 2.5 % (signoff run of 14:55 on the design of the
       sizing of 14:49).
     - Serious
     - Settling follows the network's own step response alone, and the
       phase margin keeps 15 deg above its row, because the network was
       held to the bench at 80 to 86 deg before the sizing went lower.
     - The settle bench's time to 0.05 % at every corner.
     - 3, 10
     - Built. At 75 to 81 deg the budget reads the bench's time to 0.05 %
       within 3 % at every corner. anistage:miss:settling_budget_ff is
       dropped.

---------------------------------------------------------
6. Findings of drawing the capacitor array and switches
---------------------------------------------------------

Drawing caparray, tgplate, tgtop, tgcm and platesw found the cases below. A run
named in this section is one of 2026-12-21 on the design of the `make sizing`
run of 19:47 (1.085 mA), the first to take the drawn array's wiring.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - R27
     - The schematic drew each capacitor as one cap_mim_m3_1 of m units,
       which draws one mismatch sample for all of them, so σ(δC) in Monte
       Carlo was √m too large (anistage:miss:mim_mismatch_mult).
     - Serious
     - One instance a unit, the dummies with both plates on vss, placed in
       the order of the array.
     - The capmatch bench over 30 samples at tt against the budget's σ(δC).
     - 6
     - Built for caparray. 0.0283 and 0.0367 % on the schematic, 0.0412
       and 0.0318 % on the extracted array, against 0.0350 % (signoff sim
       runs of 19:50), each within the ±26 % of a 30-sample estimate. The
       CMFB capacitors of fdota were one instance of m units each until R46,
       because with one a unit the old static case at tt did not finish
       within 45 minutes in CI. They are one instance a unit since R46.
   * - R28
     - An odd unit count can't put Cs and Cf of a half on one centroid in
       mirrored pairs: a 9-unit array leaves them 1.1 and 3.2 um apart.
     - Minor
     - The sizing rounds the count up to an even number. The generator
       still draws any count from 1 to 50, and the common-centroid check
       fails an odd one.
     - The common-centroid check in make test; the placement tests.
     - 6, 10
     - Built. The design keeps 10 units.
   * - R29
     - The drawn array's own wiring exceeds what the budget assumed: 25.4
       and 22.3 fF on the summing nodes against 20 fF for all their wiring,
       and 52 to 60 fF on each bottom plate against none.
     - Minor
     - The budget takes 2.6 fF a unit on each summing node and 6.5 fF a
       unit on each bottom plate on top of its own terms, and the sizing was
       run again (1.043 mA before, 1.085 mA after).
     - The README's table of the extraction of 19:50.
     - 3, 6
     - Built. The route from the array to the OTA keeps its 20 fF until
       the stage is drawn.
   * - R30
     - Magic finds 14.1 to 14.2 fF of wiring between each capacitor's own
       plates, so the extracted Cs and Cf are 1.9 % above the kit's model of
       their units.
     - Minor
     - None. The ratio moves by less than 0.007 %, and the budget takes Cs
       and Cf from the model.
     - The hand check of tests/test_mim.py, within 2 %.
     - 6
     - Open margin: 0.1 % of the test's 2 %.
   * - R31
     - The guard-ring fault's patch took the ring from every one-finger
       pfet, which now includes the switch pfets of tgtop and tgcm, and the
       build crashed.
     - Minor
     - The patch takes the ring from the driver pfets alone.
     - The guard_ring_removed fault.
     - 7, 12
     - Built.
   * - R32
     - The layout checks and the array's extraction test read the sized
       layouts, which CI built only after its tests.
     - Minor
     - make test is make unit, run beside the sizing, and make drawn, run
       after it.
     - CI.
     - 8
     - Built.

   * - R33
     - With the switch and logic cells drawn, every bench of the stage
       simulates their extraction. Each finger is a device of its own, each
       end dummy a device more, and the resistance extraction of the tap
       rings put about 15,000 resistors into ctrl: the loop bench at ff_hot
       took 141 s against 21 s on the schematic.
     - Serious
     - The switch and logic devices are drawn without end dummies, which
       nothing in them needs, and these cells are extracted as capacitance
       alone. The loop bench at ff_hot then takes 36 s against 16 s. The
       benches simulate Magic's extraction with each set of parallel fingers
       made one device (make merged), which takes 19 s and gives the same
       figures to six digits.
     - CI's time.
     - 7, 12
     - Built. The OTA's extraction has 72,783 resistors, so fdota is
       extracted as capacitance alone, and it is listed since R46.

   * - R34
     - On the design of 19:47, which takes the array's wiring and draws
       1.085 mA, the stage settles to 0.0403 % at ss_hot where the design
       of 15:24 settled to 0.0642 %. The halved input pair then settles to
       0.0822 % and the ff-sized design to 0.0861 %, both inside the 0.1 %
       row, so neither planted fault is caught (signoff sims of 22:41 and
       22:43 on patched copies).
     - Minor
     - None: a design is never made weaker so that a fault gets caught. The
       faults now name the rows' schematic items, which are the ones that
       pass without a layout.
     - The faults check.
     - 10, 12
     - Open: mdac15:faults:half_input_pair_settling and
       mdac15:faults:ss_sized_from_ff.

------------------------------------------
7. Findings of extracting the OTA
------------------------------------------

Holding fdota's extraction against its schematic found the cases below. A
run named in this section is one of 2026-12-22. The comparisons were made
on the design of the `make sizing` run of 01:48 (1.165 mA), which a budget
with the OTA's wiring sized and which is not landed (R36, R42). The OTA's
rows are ota_gain, ota_gain_mc, phase_margin, cm_phase_margin and noise,
read by the loop and noise benches, and current, read by the supply bench.
The extracted and schematic OTA were held against each other at every corner
in the signoff sims that started at 01:52 and 02:01, and again on the landed
design of 16:49 in those that started between 16:53 and 16:56 (README,
Section 8.3). signoff/mdac15.toml lists the OTA since R46.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - R35
     - Magic's resistance extraction of fdota holds 72,783 resistors, 85 %
       of them in the tap rings of vss and vdda, and the loop bench at tt
       on it had not found its operating point after 31 min (signoff sim
       that started at 00:53).
     - Serious
     - fdota is extracted as capacitance alone and simulated with each
       device's fingers merged (make merged), its end dummies kept as
       devices where they load a net, so that a loop run takes 18 to 29 s.
     - The README's run-time table.
     - 7, 12
     - Built for the comparisons. The OTA's wiring resistance is in no
       bench (anistage:miss:ota_wiring_resistance).
   * - R36
     - The OTA's own wiring lowers the crossover by 12 to 15 % and β by
       3.5 to 4.3 % against its schematic. The budget has none of it, so it
       reads the extracted OTA's crossover 14 to 17 % fast.
     - Serious
     - A budget that takes the half circuit's wiring of the summing,
       folding, output, pfet cascode and sense nodes, by um of the widths
       on each, sized the design of 01:48 (1.165 mA against 1.085 mA) and
       read its extracted crossover within 2.2 % at every corner. It was
       landed with R45, and on the landed design of 16:49 the budget reads
       the extracted crossover 0.3 to 2.5 % fast.
     - make nodes, which prints the extracted wiring beside the budget's
       nodes; the five-corner table.
     - 3, 6
     - Built.
   * - R37
     - In the CMFB channel cmfb lay beside phi2 and sensen beside phi1.
       With the extracted OTA the output common mode sat 6.3 to 9.6 mV
       above vcmo, 0.4 mV inside the benches' 10 mV check (signoff sim
       that ended at 01:37, on the design of 01:23).
     - Serious
     - The channel keeps the clocks beyond vcmo and gives each sense net
       the same neighbours as the other.
     - A test of the channel's order; the supply bench with the extracted
       OTA.
     - 7
     - Built. 3.0 to 4.5 mV below vcmo, where the schematic OTA is 1.6 to
       4.3 mV above (anistage:miss:cmfb_channel_coupling).
   * - R38
     - Each OTA input is coupled to its own output by 4.0 fF, a parasitic
       feedback capacitor of 0.53 % of Cf: the residue's dg_pct moves from
       −0.098 % to −0.558 % at tt.
     - Serious
     - None yet. Moving the input lanes next to the axis left 1.76 fF
       (probe of 02:12).
     - The residue bench with the extracted OTA.
     - 7
     - Open: anistage:miss:input_output_coupling.
   * - R39
     - The extracted OTA raises the common-mode phase margin by 4.2 to 4.8°,
       through its output and CMFB nodes.
     - Minor
     - None. The margin rises, and the budget has no common-mode loop.
     - The loop bench.
     - 3
     - Open: anistage:miss:cm_margin_extraction.
   * - R40
     - With the extracted OTA the stage settles to 0.0893 % at ss_hot
       against 0.0450 % with its schematic, where the budget with the
       wiring reads 0.0499 %. That budget's settling time is 4.7 to 6.7 %
       fast at every corner, and the output node's wiring alone gives the
       whole of the difference.
     - Serious
     - None yet. The figure is inside the 0.1 % row.
     - The settle bench through a deck that holds the stage as its own
       subcircuit.
     - 3, 11
     - Open: anistage:miss:settling_budget_output_wiring.
   * - R41
     - The planted sizing faults rebuilt the schematics, but the loop
       and noise benches simulated the product's extraction of the cells
       that the sizing draws.
     - Minor
     - Each sizing fault draws and extracts the cells again in its copy.
     - The faults check.
     - 10, 12
     - Built.
   * - R42
     - On the design of 01:48 the noise bench's static case reads 15.8 %
       below the .noise figure at tt with the schematic OTA and 15.6 % with
       the extracted one, past its 15 %, and voids the met noise row. Its
       white source at the 12.5 MHz density, stepping every 2 ns, carries
       neither the nfet cascode's noise nor anything above 250 MHz.
     - Serious
     - The static case of R45, which reads 98.30 against 98.81 uVrms at
       tt on the extracted OTA and 99.71 against 97.97 uVrms on its
       schematic (signoff sims that started at 17:14 and 17:25).
     - The noise bench at tt.
     - 11
     - Built.
   * - R43
     - With the extracted OTA listed, the noise run at tt took 37.5 min
       alone on the machine, against 25 min in CI on the schematic, which
       brings CI within minutes of its 60.
     - Serious
     - The static case of R45 takes about 25 min of processor time on 8
       threads where the old one took 25 min on one, and fdota is listed
       (R46).
     - CI's time.
     - 12
     - Built.

-----------------------------------------------------
8. Findings of the third review and of its repairs
-----------------------------------------------------

The third review read the noise bench where the next stage holds the
residue, and repairing it found R47 to R50. A run named in this section is
one of 2026-12-22 on the design of the `make sizing` run of 16:49 (1.158 mA),
the first with the OTA's wiring and the held noise in the budget.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 26 16 6 17

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Plan
     - Status
   * - R44
     - The noise bench integrated the OTA's output pins to 10 GHz, but the
       conversion keeps the voltage across the next stage's capacitors when
       its switches open, which its switches and 1.5 pF a side filter at one
       pole. At the pins 36 % of the hold-phase power lay above 250 MHz.
     - Serious
     - noise.input_uvrms is read at the held voltage, the mean of the next
       stage's Cs and Cf bottom plates less its summing node, and the pins'
       figure is printed beside it as input_pins_uvrms, which no row judges.
       The budget's hold-phase noise is read at the same voltage of its
       network.
     - A test of the transfer from the pins to the held voltage at 300 MHz
       against the next stage's switches and capacitors at the operating
       point; tests that each group's held noise is less than at the pins
       and that the groups make up both figures; the budget against the
       bench at five corners (README, Section 7.1).
     - 3, 11
     - Built.
   * - R45
     - The static case stepped one white source at the OTA's input every
       2 ns and read the pins 90 ns into each period, so it carried neither
       the cascodes' noise nor the next stage's pole, and its 80 us
       transient took 25 min of one core in CI.
     - Serious
     - A random current across each of the five device groups of each half,
       sized from that group's own thermal density at the held voltage over
       the source's own transfer there, with the plate and summing-node
       switch sources as before. The case reads the next stage's output 40 ns
       into its hold over its gain, in 8 runs of 25 periods side by side,
       each on one thread with its own seed.
     - The noise bench at tt.
     - 11
     - Built. 98.30 against 98.81 uVrms at tt on the extracted OTA, 0.5 %
       apart (signoff sim that started at 17:14), and 99.71 against
       97.97 uVrms on its schematic (17:25).
   * - R46
     - The OTA was drawn but not listed in signoff/mdac15.toml, the budget
       left out its wiring, and its CMFB capacitors were one instance of m
       units each, which draws one mismatch sample for all its units.
     - Serious
     - fdota is listed with its merged extraction, signoff/fdota.toml is
       gone, the budget takes its wiring by um of width on each node, and
       each CMFB capacitor is one instance a unit.
     - make nodes; the sign-off's drawn checks; the five-corner tables.
     - 3, 7, 12
     - Built.
   * - R47
     - A random current source of ngspice-45 (trrandom on an I element)
       does not step unless a random voltage source steps too, and then
       stops stepping partway through a run. The first static runs carried
       none of the device noise.
     - Serious
     - Each group's current is 1 A/V of a random voltage source of its own.
     - A test that a random voltage and a current of 1 A/V of one carry
       kT/C into an RC within 6 %.
     - 11
     - Built.
   * - R48
     - A current source reached as xota.outp names a port of fdota, for
       which ngspice makes a new, floating node, so the cascodes' sources
       were joined to nothing.
     - Serious
     - A port is reached through the net that the instance's pin joins.
     - A test that every random source joins one of fdota's own nets or a
       net of the bench.
     - 11
     - Built.
   * - R49
     - The first probes of the step, whose runs all repeated one seed (R51),
       read steps of 2 ns as carrying 74 % of the hold-phase noise's rms at
       the held voltage and 1 ns as 94 %. With 8 seeds of 25 reads each at
       tt on the extracted OTA, 2 ns read 98.30 and 1 ns 89.60 uVrms against
       the .noise figure of 98.81 uVrms, each within about 2σ of the other.
     - Minor
     - The held voltage's .noise spectrum at tt weighted by the sinc² of a
       held step keeps 83 % of the hold-phase power at 2 ns and 91 % at
       1 ns, 1.9 and 1.0 % of the input-referred figure, and a period costs
       twice the processor time at 1 ns. The sources step every 2 ns, and
       the case reads 200 values.
     - The noise bench at tt.
     - 11
     - Built.
   * - R50
     - A transient of the stage with random steps costs about 2.4 s of
       processor time a period at 2 ns steps and 4.8 s at 1 ns, against
       1.1 s without them, so 800 reads at 2 ns would take about 35 min of
       one core alone, and more where runs share the cores.
     - Minor
     - The case reads 200 values, whose spread is known to about 5 %, in
       runs side by side on the machine's cores.
     - CI's time.
     - 12
     - Built.
   * - R51
     - ngspice keeps the first .option seed of a deck, which sign-off's
       header sets, and neither a later .option seed, set rndseed nor
       setseed moves the random sources, so the eight static runs repeated
       one sequence.
     - Serious
     - Each run includes a copy of the header with its own seed.
     - Tests that the copy replaces or adds the seed, and that two seeds
       give two sequences and one seed the same.
     - 11
     - Built.

-------------
8. References
-------------

The documents below are cited by title.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Title
     - Used for
   * - *anistage: 1.5-bit MDAC stage on SKY130 thick-oxide devices*
     - Plan sections in both tables
   * - *Design review of the stage plan*, Sections 1 and 2
     - Findings S1 to S9 and M1 to M6
