============================
hammer-slice design failures
============================

1. Scope
========

Each design failure met while building hammer-slice is kept here with its cause and its fix.
Figures are from the schematic unless a note says otherwise, and name the bench and corner
that showed them.

2. First stage
==============

2.1 Separate tails per side gave almost no transconductance
-----------------------------------------------------------

The first slice had a PMOS and an NMOS tail on each inverter. Each input device's current was
then pinned by its own tail, and the slice Gm was 0.04 uS in the block bench. The two inverters
of a slice now share one PMOS and one NMOS tail, which gives 157 uS for eight slices at tt.

2.2 The virtual grounds latched low in the static operating point
-----------------------------------------------------------------

The stab bench at tt found VGP and VGN at 0.10 V, O1P/O1N at the rail and the outputs at
0.47 V, with a differential loop gain of 2e-7. The input flip switches of the slices were NMOS
devices with their bulk on VSS. Their reverse-biased junctions, with ngspice's gmin across each,
drew about 50 fA from each virtual ground at VCM, against pseudo-resistors of about 1e14 ohm at
27 C. The same ratio holds at 125 C, where leakage and pseudo-resistor conductance both rise by
about four decades, so silicon would latch as well. The flip switches are now pfet_01v8_lvt
devices in a well tied to VCM, as the switches of capnet are, so every junction on the virtual
grounds sits at zero bias. gm1 and the slice gained a VCM port for it.

2.3 The lvt PMOS switch at minimum length has no model
------------------------------------------------------

pfet_01v8_lvt at L = 0.15 um gave "could not find a valid modelname". Its shortest model bin is
0.35 um, which the flip switches now use.

3. Common-mode loops
====================

3.1 cmfb1 lost its margin with two and four slices in trim mode
---------------------------------------------------------------

With Cm out and EQ closed, the stab bench at tt gave 58.6, 44.5 and 31.9 degrees with one, two
and four slices, as review case R5 predicted. The second pole sat at the tail-gate node, where
the cmfb1 mirror diode (0.25 uA) drove 64 tail devices of W 1 um, L 4 um. The tails and the
mirror diode are now L 1 um, which moves that pole up about four times.

3.2 cmfb1 had 7 degrees at ss_cold in normal mode
-------------------------------------------------

At ss_cold the first-stage common-mode loop gain flattened at about 6 between 30 kHz and 1 MHz
and crossed over near 4 MHz with 7.5 degrees. Above the bandwidth of the output common-mode
loop, the output common mode follows the gm2 inputs through Cm, so Cm no longer loads O1P/O1N.
The trim-switched 1.8 pF capacitors did not help in normal mode. They are replaced by permanent
3.5 pF MIM capacitors from O1P and O1N to VSS, which give at least 66 degrees at every corner in
normal mode and at least 68 degrees in trim mode. cmfb1 no longer needs its TRIM input.

4. Switches and clocks
======================

4.1 Standard-threshold transmission gates did not conduct at VCM
----------------------------------------------------------------

At 1.62 V and -40 C, nfet_01v8 and pfet_01v8 gates of a transmission gate at VDD/2 reached
0.34 to 1 Mohm. The choppers use lvt devices, which stay under 6 kohm at every corner.

4.2 A well tied to the feedback plate clamped the virtual ground
----------------------------------------------------------------

The first pseudo-resistor had its well on FBP. That put a bare junction across VGP-FBP, which
would clamp vg when the outputs rail during the trim. Both devices now share a floating
midpoint well.

4.3 The feedback chopper fought the reset switches
--------------------------------------------------

With the feedback chopper on the main clock generator, RESET tied FBP/FBN to VCM while the
chopper still joined them to the outputs, which can be railed while vg is held. The feedback
chopper now runs from the input chopper's clock generator, whose OPEN input is RESET.

5. Trim logic and cosimulation
==============================

5.1 The kit flip-flop took data on a falling clock edge beside XSPICE
---------------------------------------------------------------------

With any XSPICE device in a deck, ngspice lowers trtol to 1. The transistor-level dfxtp_1 of the
decision path then passed D to Q on three falling clock edges out of four. With `set xtrtol=7`
it behaves as without XSPICE. Every deck and every trim run sets it.

5.2 The decision reached the logic on the sampling edge
-------------------------------------------------------

The decision flip-flop's new output and the trim clock edge could fall into one analog time
step, and trim_ctrl then took the wrong sample (code 0x99 for an expected 0xb4). The decision's
bridge into the logic now waits 100 ns, which is the hold path that the flow will check.

5.3 vlnggen named the library after the first .v argument
---------------------------------------------------------

Given only .sv sources, vlnggen wrote a library called `.so`. The wrapper is linked in as
trim_cosim.v ahead of the sources.

6. Benches
==========

6.1 ngspice measures no noise analysis
--------------------------------------

`meas noise` is refused ("measure limited to tran, dc, sp, or ac analysis"). The noise bench
takes each figure as the middle point of a three-point linear sweep.

6.2 The testbench ran over its time budget
------------------------------------------

With a 100 ns print step, ngspice held its largest time step to 100 ns, and the 3 ms closed-loop
testbench took 5.6 minutes at tt against a budget of 4. With a 1 us print step it took 3.0
minutes with one other run beside it, and 4.2 minutes with eight runs in parallel in run
signoff-7239df6, where it took 7.3 minutes at ff_cold. The testbench, the system bench and the
trim bench are still over their budgets (README, section 4).

6.3 The trim bench ran without the kit's compatibility mode
-----------------------------------------------------------

The trim bench wrote a .spiceinit of its own into each run folder, and ngspice then read that
file in place of the sign-off's, which sets the kit's `ngbehavior=hsa`. Its decks ran with "No
compatibility mode selected", while every other bench ran with it, and the mismatch draws of a
seed differed between the two modes (run signoff-7239df6 against ci-ee4c0cf). The bench now takes
the simulator settings of the run that starts it, and `make tb` and `make trim` give ngspice the
kit's two settings with xtrtol and one thread.

7. Review of the first cut
==========================

7.1 The chopped gain read 5% high at ss_cold
--------------------------------------------

A chopped closed loop with a 1 mV DC input at ss_cold read a gain of 103.5 against 98.6 in the
static AC loop. An oscillation with a 2 us period rode on the input plates and the virtual
grounds in every half-period, which is trapezoidal integration ringing on the 10 pF input plates,
whose time constant is far below the time step. With a 20 ns maximum step the same loop read
96.3, and with Gear integration 96.7. The remaining 2.3% loss comes from the 3.5 pF capacitors on
O1P and O1N, which the output chopper swaps every half-period, so they load the second-stage
input like a resistor of about 1.4 Mohm. With the capacitors moved behind the output chopper
(gm2 inputs) the chopped gain was 97.9 (20 ns step) and 98.3 (Gear) against 98.7 static at
ss_cold, and 98.9 against 98.9 at ff_cold. These runs were made on the schematic with a reduced
deck of ccia alone. Fix: the 3.5 pF capacitors sit at the gm2 inputs, and tb and system run
with Gear integration. The stab bench now also prints the static closed-loop gain at 500 Hz.
The static gain itself falls 1.6 to 1.8% short of Cin/Cfb at the slow corners, against a
budget of 1.5%, from the loop gain, and stays pending.

7.2 The testbench lost its operating point at ss_hot
-----------------------------------------------------

With the longer cascode bias diodes of the first headroom attempt, stab failed its trim-mode
operating points at ss_hot and tb stopped with a time step too small at 0.62 ms, both naming
the source of MNCR, and the trim bench's static operating points at ss reported a singular
matrix there. VBPC sat at 0.02 to 0.07 V with its current sink MN3 squeezed against VSS, so the
bias cell had almost no margin to its solution. The lvt bias replica of section 7.3 lifts VBPC
to about 0.6 V, and stab, tb and the trim bench then converged at ss_hot (schematic bias with the
extracted gm1).

7.3 The slice inputs run short of headroom at ff, 1.62 V, 125 C
---------------------------------------------------------------

Operating points of one slice reproduced the finding: at ff, 1.62 V, 125 C the PMOS inputs keep
81 mV and the NMOS inputs 114 mV, against 4 kT/q of 137 mV. Between the PMOS and NMOS input
sources the four stacked devices share only Vsg,p + Vgs,n, about 654 mV there, against
4 x 137 mV, so at best about 26 mV of margin is left for each. The headroom bench prints the least
vds over the larger of vdsat and 4 kT/q (margin_mv) for every slice device. The attempts, all on
the schematic, follow.

1. Cascode bias diodes MPCR and MNCR lengthened to L = 20 and MR2 widened to 0.7 raised the PMOS
   input to 117 mV, a margin of -20.1 mV at the crossing, with VBPC at 0.04 to 0.07 V and its
   current sink MN3 squeezed against VSS.
2. Ideal bias sources in place of the bias cell, with standard-threshold PMOS cascodes, gave at
   best +16.5 mV, and only with VBPC at 0.02 V, which no generator can set. A bias-only fix was
   abandoned.
3. With lvt PMOS cascodes the ideal sources gave their best near VBPC = 0.64 V, clear of both
   rails. MPCR made lvt as well, at L = 4 and W = 1.7 with MNCR at W = 0.55, gave +20.6 mV at the
   crossing and at least 41 mV at the four corners of sign-off. W = 0.42, 1 and 1.5 gave -40, +1
   and +17 mV, and MR2 at 0.62 or 0.8 made it worse.

4. With gm1 extracted from its interdigitated layout, whose device splits move the thresholds,
   W = 1.7 gave 4.9 mV at the crossing, with the PMOS cascode the tightest device. W = 2.0, 2.3
   and 2.2 gave 11.2, 13.6 and 15.0 mV, the last with the PMOS input and cascode at 4.45 and 4.44
   kT/q (run headroom-extracted).

Fix: the slice's PMOS cascodes MPCA and MPCB and the bias replica MPCR (W = 2.2, L = 4) are lvt,
and rows headroom (four corners) and headroom_fast_hot (ff at 1.62 V and 125 C) hold margin_mv at
15 mV. The row at the crossing is met with no margin to spare. The offset ratio at the crossing
is 2.89 over 16 seeds, 3.05 with the codes at 27 C and 1.8 V (run g-x1-trim).

7.4 The first latch comparator misdecided
-----------------------------------------

A StrongARM latch with a NOR set-reset stage, clocked only on the edges that close an
integration, gave no wrong or late decision at tt seed 7, 21 late decisions at tt seed 3 and 6
wrong decisions at ss_hot seed 6 in the trim bench. Its clock enable came from a kit flip-flop
and a gate on EQ, so the clock pulse ended a few nanoseconds after the edge, when EQ rose.

7.5 The latch clock held the comparator against reversed inputs
---------------------------------------------------------------

With the clock enable taken into trim_ctrl and the pulse lasting the whole high half-period,
tt seed 3 gave 11 wrong and 13 late decisions. The saved latch nodes showed the StrongARM
flipping to the other state on the falling trim-clock edge, while its clock was still high and
EQ had already reversed OUTP and OUTN, and the set-reset stage flipping with no input at all.
A reduced deck (latch, clock gate and bridges, 5 s a run) reproduced both. Both went away with
a truncation tolerance of 1 instead of 7 and with 32 fF on Q and its complement, so the flips
were time steps of about a nanosecond that crossed whole transitions. Fix: trim_ctrl now sends
EQ's rise and each new slice pattern on the falling edge, so nothing moves the compared
outputs while the comparator holds, the latch has the two hold capacitors, and the search and
system benches set xtrtol back to 1. tt seed 3 then gave 0 wrong and 0 late decisions (run
build/trim/tt_1.8V_27C_seed3, schematic).

7.6 A regeneration inside one time step read -0.46 V as positive at ss
----------------------------------------------------------------------

The search at ss, 27 C, 1.8 V, seed 6 (the trim condition of ss_hot) failed with a time step
too small on a falling edge, and with Gear integration it ran but read three comparisons of
-0.46, -0.45 and -0.43 V as positive. The saved nodes showed the comparator's clock edge and
the whole regeneration inside one step of 2.4 ns, in which the solver settled on the wrong
state. A charge tolerance of 1e-17 resolved it but made the search five times longer. Fix: the
trim clock source has a corner every 0.5 ns for 8 ns after each edge, which forces short steps
only there. The search then gave 0 wrong and 0 late decisions and no step failure (schematic).

7.7 The testbench grew slower with the drawn first stage
--------------------------------------------------------

With gm1 extracted from its interdigitated layout, 5.0 pF of wiring and coupling capacitance, tb
at ff_cold did not finish within 15 minutes, and a 0.2 ms cut of it took 105 s for 2466 time
points, 599 of them rejected, at 6.9 solver iterations each. tt needs fewer than half as many
iterations a point. The Gear setting and the tolerances that were tried (KLU, charge tolerance
1e-13, reltol 5e-3, a 2.2 ms run) each moved a figure at some corner or broke an operating
point, so the deck keeps its settings and the time-outs of tb and system were raised. The time
budgets of the benches stay pending.

7.8 The static gain missed its budget at the slow corners
---------------------------------------------------------

With gm1 extracted, the stab bench read a static gain of 39.874 dB at tt and ff_cold, 39.855 dB
at ss_cold and 39.836 dB at ss_hot, against the 39.869 dB (98.5) of the budget. AC runs on the
stab deck, changed one element at a time (run gain-diag), split the shortfall into these parts.

- Ratio. The capacitor network with an ideal amplifier of gain 1e5 in place of the core read
  0.62% (ss_hot) to 0.93% (ff_cold) low, and 0.05% low with the four pseudo-resistors replaced
  by 1e18 ohm. The ratio error is the capacitance of the pseudo-resistors across Cfb, and it
  grows with their length.
- Finite gain. The forward gain from vg to the outputs was 1.8e4 (ss_hot) to 3.3e4 (ss_cold)
  at DC, of which gm2 gave only 34. Its lvt input pair at L = 1 has a gds of 0.8 uS at 2 uA,
  four times that of its load. This cost 0.4 to 0.6%.
- Bandwidth. The quadrature part of 1/T at 500 Hz costs about x^2/2, where x, the inverse of
  the loop-gain magnitude, is 0.07 to 0.12.
- Leakage at 125 C. The zero-bias junctions of the pseudo-resistors conduct about 70 pS across
  Cfb, which puts a high-pass at 107 Hz into the static loop (0.7 Hz at tt). Each virtual
  ground sees 1.1 nS to AC ground (35 pS at tt), which was not traced further, and the
  zero-bias junctions of the switches on vg are the likely source. The lead of the
  high-pass cancels part of the loop's lag at 500 Hz, so at ss_hot the loss goes with
  (x - g)^2/2, where g = 107 Hz / 500 Hz = 0.21, and a smaller Cm makes it larger. In chopped
  operation the feedback plates carry the signal at fchop, where 70 pS is small against
  4 fchop Cfb (20 nS).

Three attempts were made, each with stab at the four corners (runs gain-a1 to gain-a3, and the
first cut again as gain-a0).

1. The Miller capacitors CMA and CMB at MF = 14 (25.2 pF) instead of 22 (39.6 pF) raised the
   loop gain at 500 Hz by 1.57 and the crossover to 11.2 kHz at ff_cold. tt, ss_cold and
   ff_cold gained 0.011 to 0.032 dB, but ss_hot fell to 39.800 dB, as the (x - g)^2 term
   predicts. The ripple would have grown with 1/Cm to about 51.7 mV (from 32.9 mV, not run).
   Reverted.
2. The gm2 input pair MPA and MPB2 at L = 4 instead of 1 (W = 60) cut its gds at tt from 0.82
   to 0.14 uS, and gm/Id fell from 18 to 16. The DC gain of gm2 rose from 34 to 83 at ss_hot,
   which read 39.868 dB, 0.001 dB short. Input noise at 50 kHz at ss_hot rose from 28.6 to
   29.2 nV/rtHz (runs gain-a0, gain-a2).
3. With attempt 2 kept, the pseudo-resistors MRP1, MRP2, MRN1 and MRN2 at L = 0.5 instead of 1
   lowered the ratio error of the network to 0.42% (ss_hot) to 0.56% (ff_cold). At ss_hot the
   high-pass rose to 114 Hz, which takes back most of the gain there. L = 0.35 and 0.25 raise
   it to 155 and 517 Hz as the channel starts to leak, so 0.5 is the shortest length that
   helps at ss_hot. Every corner met the budget.

The static gain of each attempt is given in the next table, in dB.

==================================  ======  ======  =======  =======
attempt                             tt      ss_hot  ss_cold  ff_cold
==================================  ======  ======  =======  =======
first cut                           39.874  39.836  39.855   39.874
attempt 1, Cm 25.2 pF               39.893  39.800  39.887   39.885
attempt 2, gm2 input pair L 4       39.897  39.868  39.877   39.894
attempt 3, pseudo-resistors L 0.5   39.920  39.873  39.903   39.926
==================================  ======  ======  =======  =======

Every phase margin of the stab bench stayed above 50 degrees in every attempt. The least was
pm_cm1 at ss_cold, 57.5 degrees in the first cut and attempt 1 and 61.8 degrees in attempts 2
and 3. pm_diff was 86.2 to 98.7 degrees. With attempt 3, tb read a chopped gain of 39.901,
39.852, 39.826 and 39.914 dB at tt, ss_hot, ss_cold and ff_cold, 0.14% (ff_cold) to 0.88%
(ss_cold) under the static gain, with 15.6 uA at tt (run gain-a3), and the noise bench read
29.2 nV/rtHz at ss_hot (run gain-a3). The first cut read 39.769 dB in the same tb bench at
ss_cold, 0.99% under its static gain (run gain-a0). Cm is unchanged, so the ripple
estimate stays at 32.9 mV.

Fix: gm2's input pair is L = 4 and the pseudo-resistors are L = 0.5. The margin at ss_hot was
0.004 dB. In trim mode gm2 drives the latch, and its input pair now adds about 0.5 pF to each
gm2 input beside the 3.5 pF of CIP and CIN. The crossings then missed the budget, which
section 7.10 takes up with two pseudo-resistor pairs in series.

7.9 The benches stay over their CI time with the drawn first stage
------------------------------------------------------------------

Almost all of the time goes into the clock edges. After each chopping edge the two clock
generators, the choppers and the charge they move take about 65 time points in the first
microsecond at 4 to 6 solver iterations a point, and each point costs about 6 ms of device
evaluation for some 800 transistors, most of it in the extracted gm1 (422 devices, 2835
capacitors) and the kit cells. The runs below changed one thing at a time, on 0.3 ms and
1.2 ms cuts of tb and on the search of seed 7 at tt, extracted gm1 throughout.

1. KLU in place of the default solver gave the same time points, iterations and figures (tb
   at tt, idd identical to 7 digits; the search, offsets and ripple of seed 7 identical to 4
   digits), with a third of the factoring time. Kept in every transient and offset deck.
2. Device bypass halved the evaluation time but moved the figures: the chopped gain at ss_cold
   read 39.94 dB against 39.73 dB, the ripple of seed 7 read 58 mV against 21 mV, and the
   offset operating points stopped at 56 nV for every code. Rejected.
3. A truncation tolerance of 20 in place of 7 took 40% fewer iterations, but gave the tb at
   ss_cold a chopping ripple of 50 mV and a gain 0.06 dB low. Rejected.
4. A 1 us step in the ripple transient read 33 mV against 21.35 mV at 100 ns and 21.37 mV at
   50 ns. The 100 ns step stays.
5. A gain fitted over a quarter of the 500 Hz period moved by 0.04 dB with the window at
   ss_cold. Over half a period, with the tone and an offset only, it lies within 0.002 dB of the
   whole-period figure at tt (39.8421 against 39.8437 dB) and at ss_cold (39.768 against 39.77
   dB). A linear drift term over half a period read 0.04 dB low. tb now runs 1.2 ms in place of
   2.5 ms, and the system bench measures the same half period.
6. The search held the chopping clock low, but a pulse source breaks the time step at each edge
   even between equal levels, which restarted the step from 0.5 ns every 10 us. A held clock
   with no edge in the run took the search from 7156 to 5237 time points.
7. The tight tolerance that the decision path needs (section 7.6) now holds only within 1 us of
   each trim-clock edge, with the sign-off setting in between: 7121 points against 8228.
8. Trim-clock corners every 2.5 ns in place of 0.5 ns saved 16% of the search points at tt, but
   a 2.4 ns step is the one that misread comparisons at ss (section 7.6). Rejected.
9. The ten offset decks of a seed became two, one at the trim condition and one at the corner,
   each reading its codes one operating point after another, which gave the same offsets to
   0.1 uV. At tt the two conditions coincide and the second deck is not run.
10. The ripple transient runs only at ss_hot, the one corner with a ripple row.
11. The system bench holds the chopping clock from TEST until DONE, where clkgen halts the
    choppers and nothing samples it, stops the trim clock after the readout, and ends at 3.1
    ms in place of 5.5 ms. At tt it took 19305 time points, against 22746 with both clocks
    running over the same 3.1 ms.

In run ci-8995cb6, with eight runs in parallel on eight cores, .ci/run took 25.4 minutes, inside
the aim of 30, with one trim run at 99 to 171 s (the slowest at ss_hot, with its ripple
transient), tb at 164 to 278 s and system at 253 to 443 s, the slowest of both at ff_cold. The
trim, tb and system budgets stay pending.


7.10 The static gain missed its budget at the crossings
-------------------------------------------------------

At the crossing ss, 1.62 V, 125 C with high resistors and low MIM capacitance (X2), stab on
commit f8b4cbe read a static gain of 39.735 dB, 3.0% under Cin/Cfb against the budget of 1.5%
(39.869 dB), with a phase lead of 11.5 degrees at 500 Hz against 6.35 degrees at ss_hot (run
x2-stab-f8b4cbe). The pseudo-resistors' zero-bias junctions conduct at 125 C, and their
high-pass across Cfb rises as the MIM Cfb falls. On the same deck, two back-to-back pairs in
series read 39.921 dB and the pseudo-resistors replaced by 1e12 ohm read 39.919 dB (run
x2-diag). Two pairs in series (commit a882605) met the budget at X2 (39.921 dB, run
x2-stab-2pr).

At ff, 1.62 V, 125 C with low MIM capacitance (X1), two pairs read 39.841 dB, 1.82% under
(run x1-stab-2pr), and 39.934 dB at 27 C and 39.912 dB at 85 C on the same deck. Dividing the
measured gain by T/(1 + T), with T the differential loop gain of the same run, gives the gain of
an ideal amplifier in the same network: 97.3 + 15.5j, a high-pass at 80 Hz that costs 1.2%. T at
500 Hz was 10.1 at -90.8 degrees. The reset switches of the input and feedback plates, removed
from the deck one set at a time, changed nothing (39.841 dB both), and the pseudo-resistors
replaced by 1e12 ohm read 39.838 dB, but that run lets the virtual grounds drift, which moves T
to -82 degrees, so it does not isolate the network. The attempts at X1, each a change of the
netlist on the stab deck of run x1-stab-2pr, follow (run x1-gain-diag).

1. Two pairs at L = 1 in place of 0.5 read 39.837 dB. The conduction is in the junctions, not
   the channel, so length does not help.
2. Three pairs in series read 39.863 dB, four pairs 39.865 dB, six 39.861 dB and eight 39.857 dB.
   With four pairs the ideal-amplifier gain is 99.26 + 7.92j (a 40 Hz high-pass), but each well
   adds its junction to the substrate, and T at 500 Hz leads: -86.3 degrees with four pairs,
   -84.9 with six and -84.1 with eight. With four pairs the stab decks of the four corners and
   X2 read 39.928 to 39.958 dB (run pr4-diag).
3. With four pairs, the Miller capacitors at MF = 18 (32.4 pF) and 16 (28.8 pF) in place of 22
   read 39.870 and 39.872 dB, as T's phase lead grew with its magnitude. Not kept: the ripple
   grows with 1/Cm, and the gain moved by 0.005 dB.

Four pairs were drawn (commit d06c3e6), and make mc then failed offset readings of 9 of the 15
tt seeds it finished (run mc-cb3a2ec, stopped there). At -40 C the static outputs rested beyond
+-0.3 V, where the trim bench voids a reading, because the static gain from vg to the outputs
rose from about 165 to 460 (seeds 11 and 15 at 1.62 V, against run mc-75e63a0 with two pairs),
and at 27 C several operating points fell back to a transient. The same run with two pairs had
no failed reading at tt, ss and ff (run mc-75e63a0, 44 seeds). Four pairs were taken back.

Fix: two back-to-back pairs in series on each side. X1 stays 1.82% under Cin/Cfb (39.841 dB,
run x1-stab-2pr), and stands in signoff/pending with its attempts. The limit there is the
conductance of the junctions at 125 C, in the pseudo-resistors and on the virtual grounds,
against the 100 fF of the low-MIM Cfb.

7.11 One slice lost its common-mode loop at ff, 1.62 V, 125 C
-------------------------------------------------------------

At X1 the stab bench could not measure pm_cm1_trim1: the loop gain of cmfb1 with one slice and Cm
out was 9.35e-7 at 1 Hz (run x1-stab-2pr). Operating points of that state on the same deck
showed O1P and O1N at 1.548 V against a supply of 1.62 V, and the cmfb1 output at 0.496 V, its
limit, against 0.457 V in normal mode (run x1-cm1-op). With its cascode gate at VDD, the off lvt
PMOS cascode of a disabled slice still carried 75 nA from its tail at Vsg = 0, so the fourteen
cascodes of seven disabled slices put about 1.05 uA into the outputs, against 0.47 uA a side
from the one enabled slice, whose NMOS tail can sink only twice its normal current. Their
mismatch would also have entered every single-slice comparison of the search as an error
current.

Fix: in each slice two nfet_01v8 (W 0.42, L 0.5), MNDA and MNDB, pull the input-pair drains to
VSS when the slice is disabled. The tail current of a disabled slice leaves to VSS and its
cascodes' sources sit at VSS, so their current fell to 5e-17 A, and with one slice O1P and O1N
sat at 0.747 V. In normal mode the two devices leak about 30 pA. The slice widened from 56.38
to 58.22 um in the layout, which passed DRC and LVS (commit 75e63a0). With the fix, pm_cm1_trim1
at X1 read 83.4 degrees (run x1-stab-2pr) and the headroom row at X1 15.04 mV (run f-headroom).
In trim mode the disabled slices now draw their tail current, about 1 uA each.

7.12 Comparisons late in the search were regenerated inside one time step
-------------------------------------------------------------------------

The trim bench at X1 gave 7, 5 and 3 wrong decisions at samples 2, 4 and 7 (run x1-trim-repeat),
and make mc gave 1 to 4 at ss seeds 5, 10 and 12 and 1 at tt seed 12 (run mc-75e63a0). The search
of sample 2, run again with the comparator's inputs and outputs saved, showed v(OUTP,OUTN) of
+0.89 V at 125 us read as negative, with the first time point 3.6 ns after the clock edge and
both latch nodes already half-way down (run x1-search-s2). The trim clock had 0.5 ns corners at
its edges, but it repeated its first 100 us with r=, and ngspice sets no breakpoints in the
repeats, so every comparison after the first period was taken with whatever step the
truncation error allowed, as in section 7.6. The same deck with a clock written out cycle by
cycle took 44 to 49 points in the first 4 ns of each comparison, and all 14 decisions followed
the sign of v(OUTP,OUTN) (run x1-search-s2).

Fix: trim_clock.py writes every cycle out, and a test holds the committed clock free of
repeats with fine corners in its late cycles. Both runs above were made again (runs
g-x1-trim and mc-452617c).

7.13 The latch output changed state after DONE at ss_cold
---------------------------------------------------------

In run ci-8995cb6 the system bench at ss_cold counted two late decisions, at 2.58 and 2.92 ms,
after DONE and with the trim clock held low. The deck run again with the latch's nodes saved
(run sys-sscold-latch) put both within 4 to 13 ns of a chopping-clock edge (2.58 and 2.92 ms
are the 41st and 58th edges after 1.78 ms), with the latch clock and reset at 0 V and both
set-reset inputs at 1.62 V throughout, so the cross-coupled output stage changed state with
no input, on ideal supplies. After 1.9 ms the bench runs at the loose truncation tolerance, and a
step across the edge landed in the latch's other state, as in section 7.6. trim_ctrl does not
read the latch after DONE. Mended in section 8.1.


8. Review of the closed corners
===============================

8.1 The latch was free outside the search
-----------------------------------------

The set-reset stage after the StrongARM was reset only by TEST or RST_N low, so after DONE it held
its last decision with nothing but its own feedback, beside an amplifier chopping at 50 kHz, and
at ss_cold the loose truncation tolerance let it change state (section 7.13). trim_ctrl now has
an output arm, registered on the falling edge of the trim clock beside fire, that follows
test and trim, and the latch reset is a kit NAND3 of TEST, RST_N and arm. The reset therefore
lands half a trim-clock period after the rising edge on which trim_ctrl takes the 14th
decision. In the trim search at tt, arm rose at 50 us, ahead of the first latch clock at 125 us,
and fell at 1500.008 us, 25 us after the edge that took the last decision (run trim-tt-final).
The system bench at ss_cold counted no late decision, and from 1.801 ms to 3.1 ms Q stayed within
0.25 uV of VSS through 130 chopping edges (runs sys-sscold and sys-sscold-latch-arm).

8.2 The trim bench counted the reset as a late decision
-------------------------------------------------------

With the new reset, the first trim run at tt gave late_decisions = 1 in both seeds (run
trim-tt-nocap). In seed 1 the last decision was 1, and the reset cleared Q at 1500.008 us, which
the measurement took for a decision change 25 us after its edge. The trim and system benches now
save the latch reset, and a fall of Q within 50 ns of a rise of the reset is not counted. A rise
of Q is never excused, and a comparison taken while the reset is asserted counts as wrong. The
same two seeds then gave 0 late decisions (run trim-tt-final).

8.3 The hold capacitors were not needed
---------------------------------------

The 32 fF capacitors on Q and its complement had been added together with the tight truncation
tolerance of section 7.5. With them removed, the search at tt for two seeds, at the search's own
tolerance, changed Q and its complement only 3.1 ns after deciding edges and at the reset, and
kept them within 28 mV of a rail otherwise. setb and resetb dipped at most 314 mV against a trip
point near 0.6 V (runs trim-tt-nocap and trim-tt-nocap-latch). The searches at ff_cold, ss_cold
and ss_hot without them gave no late decision either (runs trim-ffcold, trim-sscold and
trim-sshot). The flips that they were added against were long time steps, not the circuit, and
the tight tolerance alone ends them. The capacitors are removed from the latch.

8.4 A regeneration inside one time step in the decision-path bench
------------------------------------------------------------------

The decision-path bench now runs one comparison before the reset, so that the reset has a state
to clear. With the default truncation tolerance of 7, one 1.6 ns step took the whole
regeneration, a comparison with OUTP 50 mV over OUTN went the wrong way, and Q jumped to 1.905 V
on the precharge edge (run decop-tt-1). With trtol = 1 and trapezoidal integration at ff_cold
the held StrongARM swapped sides within one 0.23 ns step as the trim clock began to fall,
with its clock still high, and cleared Q before the reset (run decop-ff-wave). Gear integration,
a reltol of 1e-4 or a 0.5 ns maximum step each held it. The bench runs with trtol = 1 and Gear
integration, and its row decision_path_set_before_reset fails where the comparison never set Q.

8.5 The model bench's first decks
---------------------------------

These failures were in the model bench, not in the circuit.

1. Decks run by hand outside sign-off, without its .spiceinit (ngbehavior=hsa), read a slice
   offset of 0.47 mV against 44 uV. With the sign-off settings the trim bench's offsets were
   reproduced exactly.
2. The latch transient stopped with a time step too small at 13 us, on the bias node. Behavioural
   sources referred to vcmref1 drove the forced outputs. Plain sources replaced them in the
   transient, and they stay only in the DC sweep of gm2.
3. A 1 ns print step capped the time step of the latch transient, which took 479 s. It runs
   with a 100 ns print step, 1 us clock cycles and 5 mV ramp steps in 44 s, which sets the latch
   offset's resolution at 2.5 mV at OUT, or 29 uV at O1.
4. The latch output rested at 0.9 V, the symmetric state of design review F6, in
   the operating point of the latch transient. The bench drives the latch reset through the
   operating point and releases it before the first clock edge.
5. benches/model.py was found as the package model, because the trim bench puts benches/ first
   on the path. The model package is imported first, and the tests load the bench by its path.

9. Logic bench and flow
=======================

9.1 The reference search read the flip rule against the input-referred offset
-----------------------------------------------------------------------------

The first reference of the logic testbench flipped an odd group when the group's offset at the
gm1 input was positive. trim_ctrl flips an odd group on a decision of 1, which the latch gives
when v(O1P,O1N) lies above its threshold, and the first stage inverts, so the bench counted 3897
failures on the clean logic: every code was the complement of the reference's (10010110 against
01101001 with every offset at zero). The rule of the source paper, "A Chopper Instrumentation
Amplifier with Amplifier Slicing Technique for Offset Reduction", section III, acts on the
polarity that the comparator reports, and the model states it the same way. Both readings leave
neighbouring groups opposite in sign, and for the same slice offsets the second gives the
complement code and the same trimmed offset with its sign reversed. The logic is kept, and the
reference states the rule at O1: an odd group is flipped when the comparator reads its offset as
positive. The clean logic then gives 0 failures, the planted pair-order fault 2971, and a logic
with the opposite flip rule 3897 (run logic-b91699a).

9.2 Third harmonic at ss_cold in closed loop
--------------------------------------------

``make distortion`` (run distortion-e312f2d) read a THD of 0.21% at 500 Hz and 1.6% at 2 kHz at
ss_cold, against 0.03% or less at the other corners, mostly third and fifth harmonic. The
specification has no distortion row, so nothing fails. The ss_cold case at 2 kHz was run again
for 1.5 ms with the internal nodes saved (run dist-sscold-nodes). Averaged over each chopping
period, and demodulated where the node is chopped, the input plates carry the signal with
harmonics under -69 dBc, while the virtual grounds (0.61 mV, third harmonic -29 dBc), the
first-stage outputs (4.3 mV, -35 dBc), the gm2 inputs (4.1 mV, -36 dBc) and the output
(179 mV, -37 dBc) all carry it. The ratio of the input plates to the virtual grounds puts the
loop gain at 2 kHz near 3, and the output is 0.96 dB under the gain of 100 there. The output
common mode moves by 2.6 mV at the second harmonic. The distortion is made inside the loop and
is suppressed only by that loop gain, which points at the second stage's output swing at the
slow, cold corner. The stage that makes it has not been isolated, and the design is unchanged.

9.3 The CI time with the logic bench and the flow
-------------------------------------------------

Run ci-ed7a9cb, the first with the logic bench, the flow and the four faults, took 30.0 minutes
(1802 s), 2 s over the aim. Its decks were those of ci-6a27d4b (23.1 minutes, with every figure
the same) and ran about a quarter slower: one trim run at tt took 94 s against 75 s. The same
search deck, run alone twice on an idle machine, took 56 s and 85 s, so the host's speed moves
by that much. The signoff run keeps eight runs busy until its last model seed, so the total
follows the CPU time (216 minutes against 170), and the flow, whose rows come last in the
limits, ran during the model bench's last seeds. Every operating point of the offset, stab and
model decks fails its direct Newton iteration and its dynamic gmin stepping and converges by
true gmin stepping, at about 900 iterations each (27 in a model seed, 15 in a stab run). Three
attempts to shorten them on the model bench's slice-offset deck of seed 1 and on the stab deck
at ss_hot follow.

1. ``option noopiter`` skipped the direct iteration and gave the same offsets to every printed
   digit with 11% fewer iterations. It was not kept, because the search decks, whose operating
   point converges directly under RESET, would then step gmin too.
2. Nodesets on every node of both clock generators made the generators alone converge directly
   (15 iterations against 347), but the whole core of the stab deck still stepped gmin (1873
   iterations against 1868). Not kept.
3. A fixed ladder of ten gmin steps, and source stepping alone, took 48170 and 39358 iterations
   against 24545. Rejected.

The next clean-clone run, ci-63844fd, with the same decks and figures, took 22.7 minutes
(1360 s), inside the aim. The per-run budgets of the first-cut review stay unmet there (trim up
to 119 s, tb up to 204 s and system up to 360 s), and stay open in signoff/pending.

9.4 The distortion bench read its own start-up as harmonics
------------------------------------------------------------

The first distortion runs started their window after the testbench's 0.2 ms of settling. At
ss_hot and 500 Hz the output still carried about 0.1 mV of its start from RESET there, which the
fit read as a second harmonic of -85 dBc against -108 dBc with the window after 0.5 ms. The
runs were stopped after three cases (run distortion-settle-0.2ms), and the bench settles for
0.5 ms.

9.5 The tools around the logic bench and the flow
-------------------------------------------------

1. Icarus returned an unknown value from ``$isunknown`` after its first call inside an automatic
   function, for inputs that were known. The reset test counts unknown bits with a reduction
   instead, and gives the same figures under Icarus 12 and 13.
2. ORFS run with ``make -C $FLOW_HOME`` wrote its RCX output into the installed flow folder,
   which is read-only. flow/flow.sh runs the flow's Makefile from its own work folder.
3. A clean route leaves an empty DRC report, which cannot be told from a report that was never
   written. The flow bench also reads the router's last violation count in its log and fails
   where that line is missing or disagrees with the report.
