=======================================
hammer-slice design review of the plan
=======================================

1. Scope
========

The architecture of hammer-slice was reviewed before any circuit was designed. The reviewers
had only the requirements and the architecture, worked each case by hand at its worst corner,
and reported only faults that they could show with a failing case. A second reading of the
plan and the requirements added the cases of section 3. Each fault is kept here with its fix
and the bench or row that shows it.

2. Faults found in the first review
===================================

The following table lists the faults of the first review, R1 to R9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice's gmin across about 30 switch junctions on each virtual ground works against a
       pseudo-resistor of about 1 Tohm, so an offset read at the outputs is scaled by
       1 + R gmin (7 to 50 times). A failed operating point falls back silently to a transient.
     - blocker
     - The offset is read at the gm1 inputs, as minus the mean of v(VGP,VGN) over the two static
       chopper phases, with gmin at 1e-15. A run fails when an output leaves +-0.3 V or an
       operating point falls back to a transient.
     - trim bench, figures vos_untrimmed (at vg) and vos_untrimmed_output (at the outputs) side by
       side at every corner. In run gmin-seed12 (doc/runs.rst) the reading at vg was 1.4471, 1.4481 and 1.4483 mV at
       gmin 1e-12, 1e-15 and 1e-18, so it moves 0.07% for 1000 times less gmin. The output reading
       fell from 0.94 to 0.23 mV over the same step and never meets it, because the static loop closes
       through the pseudo-resistors and the zero-bias junctions, not through the capacitors. In run
       ci-ee4c0cf, seed 1 read -94.4 uV at vg against 5.9 uV at the outputs at tt, and -110.3 uV
       against -70.4 uV at ss_cold.
   * - R2
     - A chopped transient that starts from a static operating point keeps minus the offset on
       Cin, which cancels the offset for seconds and hides the ripple.
     - blocker
     - Every chopped transient starts with RESET held through the operating point and
       released on the first chopping edge.
     - tb, trim (ripple pass) and system benches; ripple_half_ratio. In run ripple-flp0-seed12 (seed
       12 at tt, every FLP at 0, first-stage offset -1.448 mV) the ripple pass read 70.6 mV against 56.8 mV from
       Vos Gm1/(2 fchop Cm) with Gm1 = 157 uS and Cm = 40 pF (24% apart), and 67.6 and 69.1 mV in the
       two halves of its window.
   * - R3
     - Charge left on Cfb by the last comparison, or at power-up, becomes 12 to 14 mV of offset
       in the chopped domain, about 1 V of ripple, for seconds.
     - major
     - RESET also ties the Cfb far plates and the Cin input plates to VCM with the input chopper
       open, and the trim logic holds it for one trim-clock cycle at DONE.
     - rows function_ripple and startup_ripple (system bench)
   * - R4
     - The virtual grounds are shorted during the search, so offset that does not flip with the
       slices (junction leakage at 125 C, cmfb1, charge injection) is never trimmed.
     - blocker
     - A budget of 0.1 mV RMS at every corner, few and balanced junctions on the virtual
       grounds, and the model carries it.
     - trim bench figures vos_fixed and vos_leak at every corner. vos_fixed stayed within 8.2 uV
       over the 64 seeds of run ci-ee4c0cf. vos_leak reads the divider of row S1, not leakage.
   * - R5
     - With Cm switched out, cmfb1's loop gain grows with the enabled tails, so four slices lose
       about 20 degrees against one.
     - major
     - As built, 3.5 pF MIM capacitors sit on O1P and O1N permanently and the tails are short, because the
       normal-mode loop needed the same capacitance at ss_cold (doc/failures.rst, section 3).
     - rows pm_cm1_trim1, pm_cm1_trim2 and pm_cm1_trim4 (stab bench)
   * - R6
     - The kit draws mismatch for resistors and MIM capacitors in deck order, so a bench element
       ahead of the amplifier gives another deck other devices for the same seed.
     - major
     - The trim and model decks include one file that instantiates the amplifier first.
     - the trim decks include benches/offset_rig.spice; goal model_draws, once the model bench
       exists
   * - R7
     - A kit flip-flop input resting on OUTP at mid-supply conducts several microamperes.
     - major
     - The decision flip-flop is fed through a kit NAND2 of OUTP and TEST.
     - row idd at tt (tb bench), 15.5 uA in run ci-ee4c0cf. The operating point of the
       decision path alone with OUTP at VDD/2 and TEST low was not run.
   * - R8
     - 64 trim runs, four system runs and four tb runs exceed the 30-minute aim of CI.
     - major
     - One trim run under 120 s, system under 6 minutes, tb under 4, and planted circuit faults
       aimed at rows that run once a corner.
     - run times recorded in doc/runs.rst. In run ci-ee4c0cf the trim, tb and system
       benches were over their budgets (160 s, 470 s and 770 s at worst, all at ff_cold), and
       .ci/run took 31 minutes. In run ci-8995cb6 .ci/run took 25.4 minutes, inside the aim,
       with the gm1 extracted in every bench; the bench budgets of F4 stay open.
   * - R9
     - With Cm at its low MIM corner and fast transistors the loop crosses over near fchop/2.
     - minor
     - Cm is 40 pF per side, and one parasitic estimate of 1.5 pF at the virtual grounds is used.
     - figure fc_diff_hz of the stab bench at every corner, 4.4 to 7.1 kHz in run ci-ee4c0cf

3. Cases from the second reading
================================

The next table lists the cases of the second reading and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The leakage drop across the pseudo-resistors at 125 C has no limit. A seed can pass the
       static trimmed offset and the 0.2 ms ripple run, and still settle seconds later at an
       offset of several millivolts with ripple above 100 mV.
     - Every junction on the virtual grounds sits at zero bias in a well tied to VCM (capnet and the
       slice flip switches), so no leakage current flows into them and the drop does not build up.
       The static v(FBP,FBN) is no measure of it here. The zero-bias junctions and the
       pseudo-resistor form a divider, so in a static operating point it reads 14 to 80 times the
       trimmed offset, while in chopped operation the feedback plates average to zero and the
       divider pulls vg towards VCM. The trim bench prints it as vos_settled, with vos_leak, for
       reading only, and no row is kept on it.
     - capnet in the block benches (doc/runs.rst): vg leakage under 0.02 fA per side at
       125 C with every node at VCM
   * - S2
     - cmfb2 was probed only in normal mode. With Cm out its load falls from about 45 pF to 5 pF
       and its crossover rises about nine times.
     - The stab bench also probes cmfb2 in trim mode with Cm out and EQ closed, and pm_cm2_deg is
       the lower of the two margins.
     - row pm_cm2 (stab bench). In run ci-ee4c0cf the trim-mode margin was the lower one at
       every corner, 82.7 degrees at worst (ss_cold), against 104 degrees in normal mode.

4. Review of the first cut
==========================

The first cut, with every transistor row met on the schematic at the four corners, was reviewed
with its benches rerun at several seeds and at the crossings. A second reader took the proposed
changes. The next table lists the findings F1 to F9, what was changed for each, and the run or
figure that shows it. The runs are listed in doc/runs.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - In trim mode the low output of gm2 rests near 0.8 V, so the NAND2 of OUTP and TEST gave
       an analog level to the kit flip-flop, which read every negative comparison of ss seed 6
       as positive. At tt the flip-flop changed state 2.3 to 2.6 us after its edge.
     - blocker
     - The latch leaf, a StrongARM comparator on OUTP and OUTN with a set-reset stage, clocked by
       TRIM_CLK gated by TEST and by fire, an enable that trim_ctrl takes on the falling edge.
       The clock is the high half-period after the edge that closes an integration. EQ's rise
       and each new slice pattern reach the core on the falling edge, so the compared outputs
       stay put while the comparator holds. The NAND2, the kit flip-flop and the 100 ns bridge
       delay are gone, and the trim clock is written out cycle by cycle, so that every
       comparison has its resolved edge. doc/failures.rst, sections 7.4 to 7.6 and 7.12, keeps
       the attempts.
     - rows trim_wrong_decisions and trim_late_decisions at every corner and seed, and the
       system bench. Runs trim-tt-seed3, trim-tt-seed7 and search-ss-seed6 gave 0 wrong and 0
       late decisions (schematic).
   * - F2
     - The chopped closed-loop gain moved 6% over the corners, 103.9 at ss_cold against 98.6
       static.
     - major
     - The excess was trapezoidal ringing on the 10 pF input plates, and a further 2.3% loss came
       from the 3.5 pF first-stage capacitors that the output chopper swapped every half-period.
       The capacitors moved to the gm2 inputs, and tb and system integrate with Gear. The stab
       bench prints the static closed-loop gain. gm2's input pair is L = 4, and the
       pseudo-resistors are two back-to-back pairs of L = 0.5 in series. doc/failures.rst,
       sections 7.1, 7.8 and 7.10.
     - gain_db of tb against gain_static_db of stab at every corner (doc/verification.rst, section 1) and at
       the crossings X1 and X2 (runs x1-stab-2pr, g-x2-stab, g-x1-tb, g-x2-tb). The chopped gain
       lies within 1% of the static gain everywhere. The static gain lies within 1.5% of
       Cin/Cfb at every corner and at X2, and 1.82% under at X1, which stays in
       signoff/pending after the attempts of section 7.10.
   * - F3
     - The leaf schematics were netlists in a grid, written by scripts.
     - major
     - Every leaf is drawn by hand in xschem with wires, and cells/gen is gone.
     - netgen matched each redrawn leaf with its first-cut netlist uniquely (run redraw-netgen).
   * - F4
     - CI had no time left for the rest of the specification.
     - major
     - The search runs at a 2 us step with resolved clock edges only where the comparator decides,
       and the system bench returns to the looser truncation tolerance after the trim. The
       extracted gm1 made tb and system slower again (doc/failures.rst, section 7.7).
     - the wall times of run ci-8995cb6 (doc/runs.rst): .ci/run took 25.4 minutes,
       inside the aim of 30, and one trim run up to 171 s, tb up to 278 s and system up to
       443 s, over their budgets, which stay in signoff/pending. doc/failures.rst, section
       7.9, keeps the attempts.
   * - F5
     - A large trimmed offset could come from a wrong comparison or from drift between 27 C and
       the corner.
     - minor
     - The trim bench prints vos_trimmed_at_trim, the offset with the code at 27 C and 1.8 V,
       beside vos_untrimmed_at_trim.
     - both figures at every corner and seed of the trim bench
   * - F6
     - With its clock gated off, a plain set-reset stage can rest at mid-supply in an operating
       point, with crowbar current.
     - major
     - The latch has a reset input, driven by TEST low or RST_N low, that holds Q low.
     - decision_op bench, rows decision_path_idd_clock_low and _high and
       decision_path_rail_clock_low and _high. At ss_hot the path draws 2.2 nA and every node
       rests within 1.2 uV of a rail (schematic).
   * - F7
     - A broken decision path could pass every locked row.
     - major
     - The project's own rows hold wrong and late decisions at zero.
     - rows trim_wrong_decisions and trim_late_decisions in every CI run
   * - F8
     - A text comparison of netlists cannot show a redraw equal.
     - minor
     - netgen matches each redrawn leaf against the first cut's netlist.
     - run redraw-netgen
   * - F9
     - At ff, 1.62 V, 125 C the PMOS slice inputs kept 81 mV against 137 mV for weak inversion,
       and the trim did not hold there (offset ratio 1.75).
     - blocker
     - The PMOS cascodes and their bias replica are lvt, and the replica is sized on the
       extracted gm1. A disabled slice pulls its input-pair drains to VSS, so its off cascodes
       no longer leak into the first-stage outputs in trim mode. doc/failures.rst, sections
       7.3 and 7.11, keeps the attempts.
     - rows headroom (four corners) and headroom_fast_hot (the crossing), which print the least
       vds over the larger of vdsat and 4 kT/q of every slice device: 15.04 mV at the crossing
       against a row of 15 mV (run f-headroom). The offset ratio at the crossing, from the trim
       bench's 16 seeds, is in doc/verification.rst, section 2 (run g-x1-trim).

5. Review of the closed corners
===============================

The circuit with every transistor row met at the four corners and gm1 extracted was reviewed on a
clean clone, with the trim bench run on further seed sets, each slice's offset measured alone, and
make tb and make trim run as a new user would. A second reader took the proposed changes. The
next table lists the findings F10 to F17 and what covers each. The runs are listed in doc/runs.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F10
     - The latch output changed state after DONE at ss_cold, with the trim clock held and no
       comparison running, and 32 fF hold capacitors sat on Q and its complement.
     - major
     - The latch is reset by a kit NAND3 of TEST, RST_N and arm, a trim_ctrl register that
       follows trim on the falling edge, so it is held whenever no search runs. A search run
       without the hold capacitors showed no flip at the search's own tolerance, and they are
       removed. doc/failures.rst, sections 8.1 to 8.4.
     - rows system_late_decisions and system_wrong_decisions at every corner, and the
       decision-path rows after DONE (decision_path_idd_done_clock_low and _high,
       decision_path_rail_done_clock_low and _high, decision_path_set_before_reset). Runs
       sys-sscold-latch-arm and trim-tt-nocap-latch.
   * - F11
     - The cause of the offset ratio of about 3 against the stretch ratio of 4 was not traced.
     - major
     - The model bench measures each slice alone in closed loop, its gm, the comparator's
       threshold and the integration gain on the trim bench's own deck, and logs the model's
       code, the ideal code and the transistor code of every seed. The model draws 20000
       amplifiers from those block runs.
     - goals model_draws and model_agreement, the model bench's log, and make model (run
       model-16-a884450): a population ratio of 4.10, with CI's 16 seeds at the 12th
       percentile of 16-seed sets. The stretch reason in signoff/pending gives these figures.
   * - F12
     - CI is over its aim before the rest of the specification is in.
     - major
     - The logic bench (1 s), the flow (125 s on two cores) and the logic fault (1 s) were
       added to the decks of ci-6a27d4b unchanged. Three attempts at the operating points, which
       take most of the offset, stab and model decks, gave no lasting saving
       (doc/failures.rst, section 9.3).
     - Run ci-63844fd: .ci/run took 22.7 minutes (1360 s), inside the aim, with the README's
       table of bench and fault wall times. The same decks took 30.0 minutes in ci-ed7a9cb on
       a slower host. The per-run budgets of F4 stay open as bench-time in signoff/pending.
   * - F13
     - make trim printed the code as a decimal among eighteen figures.
     - minor
     - make trim prints the offset before and after trim, then FLP[7:0] in binary, FLP7 first,
       and in hexadecimal, then the other figures.
     - tests of the report in tests/test_trim.py, and run trim-tt-seed7-report (01001011, 0x4B)
   * - F14
     - The system bench's decision counts gated nothing, and a reset from trim would race the
       edge that takes the last decision.
     - major
     - Rows system_wrong_decisions and system_late_decisions, and a reset that takes its trim
       term from arm, half a trim-clock period after that edge. The system bench prints the
       times of the last deciding edge, of DONE and of the reset.
     - both rows in every CI run. Runs sys-tt, sys-sshot, sys-sscold and sys-ffcold: 0 and 0,
       the last deciding edge at 1.725 ms, DONE at 1.775 ms and the reset at 1.800 ms.
   * - F15
     - No operating point gives a clocked comparator's offset.
     - major
     - gm2's part comes from a DC sweep of the trim deck in trim mode, and the latch's part from
       a transient in the same include that ramps v(OUTP,OUTN) up and down in 5 mV steps,
       taking the mean of the two flip points.
     - the model bench's comparator_misses, the search decisions against the sign of
       v(O1P,O1N) less the measured threshold beyond its resolution of 79 uV: 0 in all 16
       seeds (run model-16-a884450)
   * - F16
     - A fault that moves the model and the transistors together is not caught by the model's
       goals, and a trim rerun costs minutes.
     - major
     - The model also gives the ripple Vos Gm1/(2 fchop Cm) for the 2 mV trimmed offset that
       vos_trimmed allows, with Gm1 and Cm from a short block run at the corner, held at
       100 mV at ss_hot by the row ripple_model. The planted fault miller_units draws both
       Miller capacitors with 2 units in place of 22.
     - row ripple_model: 63.9 mV clean and 676 mV with the fault at ss_hot (runs rm-sshot and
       rm-fault-sshot). The fault leaves every phase margin met (pm_diff 76.4 deg at ff_cold,
       run stab-ff-miller), so only the model's figure catches it.
   * - F17
     - Reported after this review: no document gave the bridge common mode needed; one away from
       VDD/2 can lower the gain below its limit.
     - major
     - Datasheet pin table, INP and INN.
     - None; every bench holds the bridge at VDD/2.
