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

Today the design holds only its first cells: the thick-oxide MOS primitives
with guard rings, a transmission gate, the swap-switch set, and the own
guard-ring check with its planted fault guard_ring_removed. Every other part
that a fix below needs is not built yet. Each such part stands as a row of the
open-items list (signoff/pending) until it is built, and the tables name that
row.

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
     - Not built yet. mdac15:spec:startup, anistage:bench:loop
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
     - Not built yet. anistage:budget:residue, anistage:check:hand_noise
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
     - Not built yet. anistage:budget:sizing, mdac15:spec:settling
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
     - Not built yet. anistage:budget:residue, anistage:pipeline:model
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
     - Not built yet. mdac15:faults:ss_sized_from_ff,
       anistage:fault:half_input_pair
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
     - Not built yet. No open-items row.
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
     - Not built yet. mdac15:spec:cm_phase_margin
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
     - Not built yet. anistage:bench:noise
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
     - Not built yet. anistage:fault:cs_unit_missing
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
     - Not built yet. anistage:bench:settle
   * - M4
     - The DC-closing resistor of the loop bench biased the summing node at
       1.65 V instead of vcmi.
     - Minor
     - A (vcmi − vcmo) source is placed in series with the resistor.
     - The loop bench.
     - 2.1
     - Not built yet. anistage:bench:loop
   * - M5
     - Magic's resistance extraction can fail on the capacitor array, a cell
       with no MOS.
     - Minor
     - Parasitics are "c" for the capacitor array and "rc" for every other
       cell.
     - The sign-off pex of the array.
     - 12
     - Not built yet. anistage:layout:mim
   * - M6
     - The noise budget left out the hold-phase switches and the MiM-low
       corner.
     - Minor
     - Both terms are added. The budget then gives 114 to 120 uVrms at
       ff_hot.
     - The noise row.
     - 2.1, 3
     - Not built yet. mdac15:spec:noise, anistage:bench:noise

-------------
4. References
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
