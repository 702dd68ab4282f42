===================
Verification notes
===================

These notes record what the sign-off rows do not show on their own: the gain budget, the
crossings of the corners, the latch outside the search, the offset table over supply and
temperature, and the model over a population. Every run named here is listed in
doc/runs.rst.

1. Static and chopped gain
==========================

The stab bench prints the static closed-loop gain at 500 Hz: 39.938 dB (tt), 39.943 dB (ss_hot),
39.920 dB (ss_cold) and 39.947 dB (ff_cold), 0.61% to 0.92% under Cin/Cfb, inside the plan's
budget of 1.5%. The chopped gain of tb lies 0.14% (ff_cold), 0.22% (tt), 0.87% (ss_hot) and
0.88% (ss_cold) under it, inside the budget of 1%. The differential loop crosses over between
4.28 kHz (ss_hot) and 7.23 kHz (ff_cold). All from ci-6a27d4b, gm1 extracted, and
equal to the figures of ci-8995cb6.

2. Crossings
============

Each block's shortest bench was run once at two crossings, gm1 extracted: X1, ff at 1.62 V and
125 C with low resistors and low MIM capacitance, and X2, ss at 1.62 V and 125 C with high
resistors and low MIM capacitance. signoff sets the resistor and capacitor corner with the
process corner, so the X2 decks are the ss_hot decks of stab and tb run by hand with the kit's
cap-low files in place of the cap-high ones. The slow and cold crossing is the ss_cold corner of
CI. Runs are listed in doc/runs.rst.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - X1
     - X2
     - run
   * - stab
     - static gain, under Cin/Cfb
     - 39.841 dB, 1.82%: misses the budget of 1.5%
     - 39.921 dB, 0.92%
     - x1-stab-2pr, g-x1-stab, g-x2-stab
   * - stab
     - pm_diff, pm_cm1, pm_cm1 with one / two / four slices, pm_cm2
     - 87.1, 95.2, 83.4 / 77.2 / 67.2, 83.2 deg
     - 86.9, 95.2, 83.5 / 77.4 / 67.5, 83.1 deg
     - g-x1-stab, g-x2-stab
   * - tb
     - chopped gain, under the static gain
     - 39.803 dB, 0.44%
     - 39.888 dB, 0.38%
     - g-x1-tb, g-x2-tb
   * - tb
     - supply current
     - 17.2 uA
     - 15.5 uA
     - g-x1-tb, g-x2-tb
   * - headroom
     - least margin of a slice device
     - 15.04 mV
     - not run: no capacitor enters the operating point, so it is ss_hot's 41.2 mV
     - f-headroom
   * - noise
     - input noise at 50 kHz
     - 27.3 and 27.4 nV/rtHz
     - not run
     - x1-noise
   * - decision_op
     - path current, TEST low / largest distance from a rail
     - 38.9 nA / 14 uV
     - not run
     - x1-decision-op-f
   * - trim, 16 seeds
     - wrong and late decisions
     - 0 and 0
     - not run
     - g-x1-trim
   * - trim, 16 seeds
     - offset ratio at the crossing / with the code at 27 C and 1.8 V
     - 2.89 / 3.05
     - not run
     - g-x1-trim
   * - trim, 16 seeds
     - worst trimmed offset
     - 0.42 mV
     - not run
     - g-x1-trim

At X1 the static gain misses its budget by 0.3%; the attempts are in doc/failures.rst, section
7.10, and the row stands in signoff/pending. The decision path draws 38.9 nA there, above the
10 nA that its own row holds at the four corners: every node rests within 14 uV of a rail, and
34.6 nA of it is the off-state leakage of the latch comparator's tail (W 4, L 0.15) at ff and
125 C, the kit cells drawing the rest (run x1-decision-op). The ripple transient of the trim
bench runs only at ss_hot, so ripple was not measured at X1.

3. The latch outside the search
===============================

The set-reset stage of the latch is held in reset by arm whenever no search runs. In the system
bench the last deciding edge is at 1.725 ms, DONE rises at 1.775 ms, and the latch reset at
1.800 ms, half a trim-clock period after the edge that took the last decision, at every corner
(ci-6a27d4b). No latch output change was counted there or in the 64 trim searches. The system
deck at ss_cold, run again with the latch nodes saved (run sys-sscold-latch-arm), kept Q within
0.25 uV of VSS from 1.801 to 3.1 ms, through 130 chopping edges, where ci-8995cb6 had counted two
changes at 2.58 and 2.92 ms. The 32 fF hold capacitors on Q and its complement are removed,
because a search at its own tolerance showed no flip without them (doc/failures.rst, section
8.3). Note that the system bench's last comparison was 0 at every corner, so the reset cleared
a 1 only in the trim searches (seed 1 at tt) and in the decision-path bench.

4. gm1 and the offset table
===========================

gm1 is drawn (make layout, layout/gm1.png) and judged by signoff/gm1.toml, which ended SIGNOFF
PASS in ci-6a27d4b: 58,989 um2, DRC and LVS clean, Gm1 142.5 uS at ss_hot against at least
125 uS, and its planted layout fault caught. The layout is unchanged since ci-8995cb6, which
counted 5.26 pF of wiring, 272 devices and 27 ports.

``make mc`` ran as mc-452617c on the schematic: 16 seeds at each of tt, ss and ff, each code found
at 27 C and 1.8 V, with no failed simulation and no wrong or late decision in its 48 searches.
The next table gives its RMS offsets over the nine supply and temperature conditions.

.. list-table::
   :header-rows: 1

   * - process
     - untrimmed RMS
     - trimmed RMS
     - ratio
     - worst trimmed
   * - tt
     - 595.5 to 612.0 uV
     - 167 to 170 uV
     - 3.50 to 3.65
     - 378 uV (1.98 V, 27 C)
   * - ss
     - 598.5 to 616.5 uV
     - 168 to 175 uV
     - 3.43 to 3.66
     - 390 uV (1.62 V, -40 C)
   * - ff
     - 593.6 to 597.6 uV
     - 169 to 177 uV
     - 3.37 to 3.52
     - 374 uV (1.98 V, 27 C)

5. The model over a population
==============================

The model bench runs on the trim bench's own deck at tt for CI's 16 seeds. From closed-loop
operating points it takes each slice's offset alone and its gm (from a 10 nA injection between
the first-stage outputs), and from a trim-mode sweep and a clocked ramp the comparator's
threshold at O1. It then runs the search in the model. The datasheet, section 7, gives the
codes of each seed from the latest sign-off run.

In ci-6a27d4b the model's code was the transistor code in 14 of 16 seeds, and the model's ratio,
3.080, was within 1.4% of the trim bench's 3.038. The comparator's threshold referred to the gm1
input is -2.8 to +3.3 uV, so the model's code and the ideal code agree in every seed, and no
search decision went against v(O1P,O1N) less the measured threshold beyond its 79 uV resolution
at O1. The two seeds that differ were decided on a group whose slice offsets, measured alone in
closed loop, add to within some tens of microvolts: in seed 1 the last quad read -0.67 mV at O1
against a predicted -26 mV, and in seed 11 slice 7 read +2.76 mV against a threshold of +3.64 mV
and a predicted +3.85 mV. The slices' offsets in trim mode, with vg shorted and the loop open,
differ from those in closed loop by that much, which the model does not carry.

``make model N=20000`` (run make-model-6a27d4b) draws 20000 amplifiers from the block runs of
model/tables/tt.txt, made at commit a884450 (run model-16-a884450), with a slice sigma of
1.68 mV and a Gm1 of 168.5 uS. The next table gives its figures, all from the model.

.. list-table::
   :header-rows: 1

   * - figure
     - model
   * - untrimmed / trimmed RMS offset
     - 609 / 149 uV
   * - ratio, with the measured comparator / an ideal one
     - 4.10 / 4.10
   * - 16-seed sets: median ratio, 5th and 95th percentile
     - 4.16, 2.76, 6.42
   * - 16-seed sets under 2.5 / under 4
     - 2.1% / 44%
   * - CI's seed set, its ratio and percentile
     - 3.08, 12th
   * - worst trimmed offset over 20000 / 99.9th percentile
     - 780 / 611 uV
   * - ripple of the worst trimmed offset, Gm1 and Cm at tt
     - 32.9 mV
   * - input noise at 50 kHz (.noise estimate, choppers static, ss_hot)
     - 29.2 nV/rtHz

6. One search read from its waveforms
=====================================

The search deck of seed 11 at ss_hot from ci-63844fd, the seed with the worst trimmed offset,
was run again with the comparator's inputs, clock and set-reset nodes saved (run
trim-sshot-s11-latch). The latch clock rose 14 times, 3 ns after the rising trim-clock edges at
125 us and every 100 us after. At each of them one of setb and resetb fell, Q followed within a
few nanoseconds, and Q held its level until the next rising edge, where trim_ctrl takes it. It
changed at no other time. Every decision agreed with the sign of v(OUTP,OUTN), which was between
0.58 and 1.45 V in magnitude in 12 comparisons. The other two, comparisons 7 and 13, had
v(O1P,O1N) of +1.35 and +4.06 mV against -230 and -44 mV at the comparator, and were decided 0
by gm2's own offset, inside the band of 20 mV in which the trim bench counts no wrong decision.
The latch reset was released at 50 us and asserted again at 1500 us, half a period after the
edge that took the last decision.
