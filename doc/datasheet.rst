=======================
hammer-slice datasheet
=======================

Chopper-stabilised instrumentation amplifier with a gain of 100 and offset trim by amplifier
slicing, SKY130 1.8 V devices.

1. Description
==============

hammer-slice is a fully differential, capacitively coupled chopper instrumentation amplifier
for a bridge sensor. Its closed-loop gain of 100 is set by 10 pF input capacitors against
100 fF feedback capacitors. The input chopper moves the bridge signal to 50 kHz ahead of the
input capacitors, the first stage amplifies it there, and the output chopper returns it to
baseband at the first-stage outputs, where the second stage integrates it on its Miller
capacitors. The feedback chopper closes the loop through the feedback capacitors, and
pseudo-resistors set the virtual grounds.

The first stage (gm1) is eight identical slices, each a cascoded inverter-based
transconductor on lvt input devices with input and output flip switches and an enable. The
polarity of each slice is chosen at production test so that the slice offsets cancel, after
"A Chopper Instrumentation Amplifier with Amplifier Slicing Technique for Offset Reduction"
(T. N. Lin, B. Wang, S. B. Belhaouari and A. Bermak), section III. The search runs on chip in
14 comparisons, from a test pin, with the second stage as the comparator. Its 8-bit code is
read out on a serial port and then fused onto the static FLP[7:0] pins, so normal operation
never depends on the trim logic.

2. Block diagram
================

The diagram shows the analog core with the trim logic and its comparator below it.

::

          CHOP_CLK --> clkgen_in (OPEN = RESET) ----------+--------------------+
                   --> clkgen (HALT = TRIM) -----+        |                    |
                                                 v        v                    v
 INP --350R--+   +------+        +----+      +--------+  +-------+  +-----+   +------+
             +---| CHin |--Cin---| vg |------| gm1 x8 |--| CHout |--| gm2 |-+-| CHfb |--+
 INN --350R--+   +------+  10p   +----+      | slices |  +-------+  | +Cm |  +------+  |
                                  |  ^       +--------+      cmfb1  +-----+ cmfb2     |
                                  |  +---------Cfb 100f----------------------FBP/FBN--+
                                  +-- pseudo-resistors, vg short, RESET switches (capnet)
      TRIM_CLK, RST_N, TEST --> trim_ctrl --> EN/FLP multiplexers, TRIM, EQ, RESET
      OUTP, OUTN --> StrongARM latch, set-reset stage --> trim_ctrl;   DONE, SDO out

The 350 ohm resistors belong to the bridge and are not part of the macro.

3. Pins
=======

The pins of the hammer_slice macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - analog in
     - bridge inputs, capacitively coupled. The bridge must be excited from VDD and VSS so that
       its common mode is VDD/2, because RESET charges the input plates to VDD/2, and a bridge
       common mode away from VDD/2 shifts the virtual grounds and can lower the gain below its
       limit in section 5.
   * - OUTP, OUTN
     - analog out
     - differential output, common mode VDD/2; the benches load each side with 5 pF
   * - IBIAS
     - analog in
     - bias current of 1 uA into the pin
   * - CHOP_CLK
     - digital in
     - chopping clock, 50 kHz
   * - TRIM_CLK
     - digital in
     - trim clock, 20 kHz, used only with TEST high
   * - RST_N
     - digital in
     - active-low reset of the trim logic; holds the virtual grounds and the feedback plates at
       VDD/2 while low
   * - TEST
     - digital in
     - high selects trim mode and starts the search; low selects normal mode
   * - DONE
     - digital out
     - high once the search has ended
   * - SDO
     - digital out
     - serial code, FLP7 first, one bit per trim-clock cycle after DONE
   * - FLP[7:0]
     - digital in
     - slice polarities in normal mode, static, tied to the fused code

4. Modes
========

The mode is set by RST_N and TEST, as the next table gives.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Mode
     - Pins
     - Operation
   * - Power-up
     - RST_N low
     - RESET ties the virtual grounds, the feedback plates and the input plates to VDD/2 with the
       input chopper open, and the trim logic is cleared.
   * - Normal
     - TEST low
     - The choppers run, every slice is enabled and each slice takes its polarity from FLP[7:0]
       through kit multiplexers at transistor level. The comparator clock is gated off and its
       set-reset stage is held in reset.
   * - Trim
     - TEST high
     - The choppers halt in phase 1, the virtual grounds are shorted, Cm is switched out and gm2
       serves as the comparator. trim_ctrl runs the search of section 6 and then returns the
       amplifier to closed loop with the found code, shifting the code out on SDO.
   * - Fused code
     - TEST low, FLP[7:0] fused
     - Normal mode with the code of the trim on FLP[7:0]. This is the mode of the finished part.

Each comparison of the search takes two trim-clock cycles. In the first, EQ shorts the gm2
inputs while the new slice pattern settles. In the second, the enabled group integrates its
offset current on the first-stage outputs, and on the rising edge that closes the cycle the
StrongARM latch decides the sign of v(OUTP,OUTN). Its set-reset stage holds the result until
trim_ctrl takes it one edge later. Single slices are compared first, then pairs, then quads,
and a group is flipped when its sign would add to that of its neighbour, so 14 comparisons
take 30 cycles (1.5 ms). After DONE, RESET is held for one cycle and the latch is held in
reset half a cycle after the last decision.

5. Electrical characteristics
=============================

5.1 Conditions
--------------

Every figure of this section comes from one sign-off run of the whole configuration, named in
the table below, at the four corners of the specification. The trim code of each die is found
at 27 C and 1.8 V in the corner's process and then held at the corner's supply and
temperature. Mismatch rows use 16 fixed seeds at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

The run and its verdicts are given in the next table.

.. include:: datasheet/run.rst

5.2 Characteristics
-------------------

The next tables give each row with its limit, its typical value (at tt, and for rows over
seeds the worst of the 16 seeds at tt), its worst value over the corners and where that was
found. A dash in the typical column marks a row that the specification sets at another corner
only. The view says how the first stage was simulated. "gm1 extracted" means that gm1 is the
netlist extracted from its layout and every other block its schematic. Input noise is a
.noise estimate with the choppers static, because ngspice has no periodic noise analysis. The
sign-off column is signoff's own verdict on the row.

.. include:: datasheet/characteristics.rst

The rows of the trim logic's own bench and of its OpenROAD flow follow. A row that the run
does not hold is written as not in this run.

.. include:: datasheet/logic.rst

The logic testbench (make logic) runs trim_ctrl in Icarus inside a Verilog netlist of its kit
cells, which benches/boundary.py writes from spice/hammer_slice.spice with the kit's own
Verilog cell models and power pins. A behavioural core and latch stand in for the analog
path, and a reference search written from the algorithm predicts every comparison. Each of
128 random parts (slice sigma 1 mV, comparator threshold sigma 0.3 mV) and five directed ones
is checked on the latch firings, the enable and flip lines of each comparison, the held
decision, EQ, TRIM, RESET and DONE, the code shifted out on SDO and the FLP[7:0] pass-through
with every slice enabled in normal mode. 24 mode changes (TEST dropped, RST_N asserted and the
trim clock stopped, each during the search and during the read-out, in either clock phase)
must each end in their checked state and be followed by a correct search. The reset test
counts unknown bits on the 46 outputs of trim_ctrl and its boundary at power-up and after
every reset.

make flow runs trim_ctrl through the OpenROAD flow on sky130hd with the slow and fast Liberty
views, and times the routed block one corner at a time with RCX parasitics and a 5% derate.
The constraints assume that the tester changes TEST and RST_N while TRIM_CLK is low. The block
has 344 cells (55 flip-flops) on a 90 x 90 um die, drawn in flow/trim_ctrl.png.

5.3 Gain against frequency
--------------------------

The next table gives the closed-loop gain at 500 Hz with the choppers static and chopping,
the crossover of the differential loop and the static -3 dB bandwidth. The static curves are
a .ac sweep of the stab bench's own deck of the run, with its bridge signal on, and the
chopped points come from the closed-loop testbench (tb).

.. include:: datasheet/gain.rst

The static curves fall at low frequency where the pseudo-resistors shunt the feedback
capacitors, and most at ss_hot (125 C). In chopped operation the signal crosses the input and
feedback capacitors at fchop, so this corner belongs to the static loop only. No bench of the
run measures the chopped gain at any frequency other than 500 Hz.

.. figure:: datasheet/gain.png
   :width: 90%

   Closed-loop gain against frequency, static loop (.ac) and chopped gain at 500 Hz.

5.4 Output ripple
-----------------

The ripple row is set at ss_hot for the worst of 16 trimmed seeds. The figure shows the output
of the worst and the least seed over the last three chopping periods of the trim bench's
ripple transient, and the peak-to-peak ripple of every seed.

.. figure:: datasheet/ripple.png
   :width: 95%

   Output ripple at fchop at ss_hot with each seed's trimmed code.

5.5 Offset before and after trim
--------------------------------

The figure gives the first-stage offset of every seed with FLP = 0 and with the found code,
read at the gm1 inputs as minus the mean of v(VGP,VGN) over the two static chopper phases.

.. figure:: datasheet/offsets.png
   :width: 95%

   First-stage offset of the 16 seeds before and after trim at each corner.

6. Production test
==================

The trim is run once per die at 27 C and 1.8 V, in the following steps.

1. Apply VDD (1.8 V) with RST_N and TEST low and FLP[7:0] low, then IBIAS (1 uA) and CHOP_CLK
   (50 kHz).
2. Release RST_N on a chopping-clock edge and wait at least 200 us, by which time the output
   common mode lies within 50 mV of VDD/2.
3. Start TRIM_CLK (20 kHz) and raise TEST while TRIM_CLK is low. The search begins on the
   next rising edge of TRIM_CLK and takes 30 cycles. TEST and RST_N must change only while
   TRIM_CLK is low, half a period away from the rising edges on which the logic runs, as its
   timing constraints assume.
4. Wait for DONE to rise. SDO carries FLP7 from the edge that raises DONE, and each later
   rising edge of TRIM_CLK shifts the next bit out. Sample SDO on the falling edge after each
   rising edge, eight times, which gives FLP7 first and FLP0 last.
5. Stop TRIM_CLK. The amplifier stays in closed loop with the found code on its slices.
6. Fuse FLP[7:0] to the code read out, a 1 tied to VDD and a 0 to VSS, and tie TEST low. With
   TEST low the slices take FLP[7:0] through the multiplexers whatever state the trim logic
   holds, because TEST clears the logic only on a rising edge of TRIM_CLK.

`make trim` runs the same search on transistors for one seed and prints the code as it is
fused. For seed 7 at tt, on the schematic, it prints:

::

   first-stage offset at 1.8 V and 27 C, FLP = 0       -0.5046 mV
   first-stage offset at 1.8 V and 27 C, trimmed       -0.2347 mV
   FLP[7:0] to fuse, FLP7 first               01001011  (0x4B)

The codes that the trim bench found for the 16 seeds of the sign-off run are given in the next
table, in the same form (FLP7 first, then hexadecimal). The code is found in each corner's
process at 27 C and 1.8 V, so ss_hot and ss_cold share their codes.

.. include:: datasheet/codes.rst

7. Model against the transistors
================================

The error model repeats the search of section 4 on the slice offsets and gains, measured on
the transistors of the same 16 seeds at tt with each slice enabled alone in closed loop, and
on the comparator threshold measured in trim mode. The next table gives the model's code, the
code of an ideal comparator on the same slice offsets, and the transistor codes of the model
bench and of the trim bench, with the trimmed offsets that each predicts or measures. The two
ratios of untrimmed to trimmed RMS offset follow it, and the specification holds them within
20% of each other.

.. include:: datasheet/model.rst

Where a code differs, the groups compared held offsets that nearly cancel. The slices'
offsets in trim mode, with the virtual grounds shorted and the loop open, differ from those in
closed loop by some tens of microvolts, which the model does not carry.

8. Layout
=========

The drawn block is gm1, the eight slices with their switches. The input and tail devices of
every slice form a common-centroid core. Each of them is split into two units of equal size,
placed in the slice order 0, 6, 7, 1, 2, 4, 5, 3 in one half of the core and in the mirrored
order in the other, between dummy devices at both ends, so that every slice sees the same
gradient. The eight slice cells, with their cascodes and switches, sit in a row above the core,
with the input switches of each in an island well tied to VCM. The virtual-ground wires VGP and
VGN run as a pair between two grounded tracks, drawn at minimum width and spaced apart, because
capacitance on them lowers the loop gain and a difference between them adds fixed offset. The
layout is drawn by layout/gm1.tcl with the kit's device generators. Its extracted netlist
replaces the schematic of gm1 in every bench of sign-off, while the other blocks are simulated
from their schematics. The next table gives the drawn block's figures from the same run.

.. include:: datasheet/layout.rst

.. figure:: ../layout/gm1.png
   :width: 100%

   gm1 layout, eight slices interdigitated on a common centroid (Magic layout of layout/gm1.tcl,
   drawn by make layout-png).

9. Distortion
=============

Harmonic distortion is measured outside sign-off by `make distortion`. The closed-loop
testbench is driven with a 2 mV differential sine at 500 Hz and at 2 kHz through 2 x 350 ohm,
at the four corners, with gm1 extracted as in sign-off. After 0.5 ms of settling from RESET,
the output is averaged over each chopping period, which removes the ripple at 50 kHz and its
harmonics, and an offset, a linear drift and harmonics 1 to 5 are fitted by least squares over
one period at 500 Hz and four at 2 kHz. THD is the RMS sum of harmonics 2 to 5 against the
fundamental. The wall time is that of one run, from its deck to its waveform, with three
runs at a time.

.. include:: datasheet/distortion.rst

In run distortion-e312f2d every case ran to its end. At tt, ss_hot and ff_cold the THD stays
under 0.03% at both frequencies, and every harmonic that stands clear of the numerical floor
given below is the third or the fifth. At ss_cold the third and
fifth harmonics reach -58 and -56 dBc at 500 Hz and -37 and -42 dBc at 2 kHz (THD 0.21% and
1.6%). The output less its fitted fundamental repeats from one signal period to the next
there, so this is the circuit at that corner and not its settling. The same case with the
internal nodes saved (run dist-sscold-nodes) shows the harmonics at the virtual grounds, the
first-stage outputs and the gm2 inputs as well as at the output, and none above -69 dBc on the
input plates. They are made inside the loop, whose gain at 2 kHz is about 3 there, and the stage
that makes them has not been isolated (doc/failures.rst, section 9.2). The specification sets no
distortion row.

Figures under about -100 dBc are not resolved. At tt and 500 Hz all four harmonics lie within
1 dB of -102 dBc, and harmonics 6 to 10, fitted from the same waveform for reading only, lie
at -99 to -105 dBc. One chopping edge of that run (0.54 ms) was taken with a smallest time
step of 5.9 ns, against about 60 ps at the others, and moved the averaged output by about
30 uV for some tens of microseconds, which is of that order.

A first attempt used the testbench's 0.2 ms of settling and was stopped after three cases.
At ss_hot and 500 Hz the output still carried about 0.1 mV of its start from RESET at 0.2 ms,
which read as -85 dBc of second harmonic against -108 dBc with 0.5 ms of settling.
