# hammer-slice

hammer-slice is a chopper-stabilised, capacitively-coupled instrumentation amplifier with a
closed-loop gain of 100, delivered as an analog macro on SKY130 1.8 V devices for the
bridge-sensor input of a pressure and strain transmitter. Its first stage is eight identical
slices, whose polarities are set at production test so that their offsets cancel (amplifier
slicing, after "A Chopper Instrumentation Amplifier with Amplifier Slicing Technique for Offset
Reduction", T. N. Lin, B. Wang, S. B. Belhaouari and A. Bermak, section III). The search takes 14
comparisons, runs from a test pin, and its 8-bit code is read out on a serial port and fused
back onto the FLP[7:0] pins.

## 1. Design

```
          CHOP_CLK --> clkgen_in (OPEN = RESET) ----------+--------------------+
                   --> clkgen (HALT = TRIM) -----+        |                    |
                                                 v        v                    v
 INP --350R--+   +------+        +----+      +--------+  +-------+  +-----+   +------+
             +---| CHin |--Cin---| vg |------| gm1 x8 |--| CHout |--| gm2 |-+-| CHfb |--+
 INN --350R--+   +------+  10p   +----+      | slices |  +-------+  | +Cm |  +------+  |
                                  |  ^       +--------+      cmfb1  +-----+ cmfb2     |
                                  |  +---------Cfb 100f----------------------FBP/FBN--+
                                  +-- pseudo-resistors, vg short, RESET switches (capnet)
      TRIM_CLK, RST_N, TEST --> trim_ctrl (SystemVerilog) --> EN/FLP multiplexers, TRIM, EQ, RESET
      OUTP, OUTN --> latch (StrongARM, set-reset, clock gated by TEST) --> trim_ctrl;   DONE, SDO out
```

The input chopper modulates the bridge signal to 50 kHz ahead of the 10 pF input capacitors.
The eight slices of gm1 are cascoded inverter-based transconductors on lvt input devices, each
with input and output flip switches and an enable; a disabled slice sends its tail current
to VSS, so that its cascodes stay off. The output chopper demodulates at the
first-stage outputs, and gm2, a PMOS pair with 40 pF Miller capacitors, integrates. The feedback
chopper returns the outputs through 100 fF feedback capacitors, whose pseudo-resistors, two
back-to-back pairs in series on each side, set the virtual grounds. Both stages have continuous-time common-mode loops.

In trim mode (TEST high) the choppers halt in phase 1, the virtual grounds are shorted, Cm is
switched out and gm2 serves as the comparator. Each comparison takes two cycles of the 20 kHz
trim clock, the first with the gm2 inputs equalised. On the rising edge that closes the second,
a StrongARM latch comparator decides the sign of v(OUTP,OUTN), and its set-reset stage holds the
result until trim_ctrl takes it one edge later. EQ and each new slice pattern reach the core on
the falling edge, so the compared outputs stay put while the comparator holds its decision.
After the 14th comparison DONE rises,
RESET is held for one cycle, the amplifier returns to closed loop with the found code, and each
further trim-clock rising edge shifts the code out on SDO, MSB first. With TEST low the slices
take FLP[7:0] through kit multiplexers at transistor level, so normal mode never depends on the
logic.

The blocks are listed in the following table.

| block | file | view |
|---|---|---|
| slice, gm1, cmfb1, gm2, cmfb2, bias | cells/*.sch, drawn in xschem | xschem schematic |
| chopper, capnet, clkgen, latch | cells/*.sch, drawn in xschem | xschem schematic |
| gm1 layout, eight slices with input and tail devices interdigitated on a common centroid | layout/gm1.tcl (make layout), layout/gm1.png | Magic layout, extracted by signoff |
| ccia (analog core, wire-load estimates of the undrawn blocks) | spice/ccia.spice | SPICE |
| hammer_slice (top level, kit standard cells) | spice/hammer_slice.spice | SPICE |
| trim_ctrl and its cosimulation wrapper | rtl/trim_ctrl.sv, rtl/trim_cosim.sv | SystemVerilog |

## 2. Results

The figures below come from the run ci-8995cb6 of section 4, a `signoff run` of the whole
configuration from a clean clone, with the kit's models at the corners of
signoff/hammer_slice.limits.toml: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V,
-40 C) and ff_cold (1.98 V, -40 C). gm1 is simulated from its extracted layout in every bench,
and the other blocks from their schematics, so every row below is on the extracted first stage.
signoff prints "met on the schematic" for these rows because the other blocks are not drawn.

The next table gives each binding row with its worst figure over the corners, then the project's
own rows and the stretch rows.

| row | limit | worst figure | where | view | run |
|---|---|---|---|---|---|
| 1. offset ratio, untrimmed to trimmed RMS, 16 seeds | at least 2.5 at every corner | 2.95 (tt 3.04, ss_cold 2.96, ff_cold 3.05) | ss_hot | gm1 extracted | ci-8995cb6 |
| 2. worst trimmed first-stage offset, 16 seeds | at most 2 mV | 0.429 mV | ss_hot, seed 11 | gm1 extracted | ci-8995cb6 |
| 3. output ripple at fchop, worst of 16 trimmed seeds | at most 100 mV | 18.2 mV | ss_hot, seed 11 | gm1 extracted | ci-8995cb6 |
| 4. closed-loop gain at 500 Hz | 39.6 to 40.4 dB | 39.84 dB (tt 39.92, ss_hot 39.87, ff_cold 39.94) | ss_cold | gm1 extracted | ci-8995cb6 |
| 5. phase margin, differential loop | at least 50 deg | 86.96 deg | ss_hot | gm1 extracted | ci-8995cb6 |
| 5. phase margin, cmfb1, eight slices | at least 50 deg | 60.9 deg | ss_cold | gm1 extracted | ci-8995cb6 |
| 5. phase margin, cmfb1, Cm out, one / two / four slices | at least 50 deg | 82.6 / 75.4 / 62.6 deg | ss_cold | gm1 extracted | ci-8995cb6 |
| 5. phase margin, cmfb2, lower of normal and trim mode | at least 50 deg | 82.6 deg | ss_cold | gm1 extracted | ci-8995cb6 |
| 6. input noise at 50 kHz | at most 45 nV/rtHz | 29.2 nV/rtHz | ss_hot | gm1 extracted, .noise estimate with the choppers static | ci-8995cb6 |
| 7. supply current | at most 20 uA | 15.6 uA | tt | gm1 extracted | ci-8995cb6 |
| function_tt, gain after power-up and the on-chip trim | 39.6 to 40.4 dB | 39.92 dB | tt | gm1 extracted | ci-8995cb6 |
| function, the same at every corner | 39.6 to 40.4 dB | 39.84 dB (least; tt 39.92, ss_hot 39.86, ff_cold 39.93) | ss_cold | gm1 extracted | ci-8995cb6 |
| startup_cm, output common mode 200 us after the ramp | at most 50 mV | 4.7 mV | tt | gm1 extracted | ci-8995cb6 |
| function_ripple, ripple after DONE with the found code | at most 100 mV | 2.7 mV | ss_cold | gm1 extracted | ci-8995cb6 |
| startup_ripple / startup_diff | at most 100 / 50 mV | 0.72 mV / 14 uV | ss_cold | gm1 extracted | ci-8995cb6 |
| trim_wrong_decisions, 16 seeds | 0 at every corner | 0 in all 64 searches | every corner | gm1 extracted | ci-8995cb6 |
| trim_late_decisions, 16 seeds | 0 at every corner | 0 in all 64 searches | every corner | gm1 extracted | ci-8995cb6 |
| decision_path_idd, TEST low, trim clock low and high | at most 10 nA | 2.2 nA | ss_hot | schematic (kit cells and latch) | ci-8995cb6 |
| decision_path_rail, TEST low | at most 50 mV | 1.2 uV | ss_hot | schematic (kit cells and latch) | ci-8995cb6 |
| headroom, least vds over max(vdsat, 4 kT/q) of a slice device | at least 15 mV | 41.2 mV | ss_hot | gm1 extracted | ci-8995cb6 |
| headroom_fast_hot, the same at ff, 1.62 V, 125 C | at least 15 mV | 15.04 mV | ff, 1.62 V, 125 C | gm1 extracted | ci-8995cb6 |
| stretch: offset ratio | at least 4 | 2.95, missed at every corner | ss_hot | gm1 extracted | ci-8995cb6 |
| stretch: input noise at 50 kHz | at most 30 nV/rtHz | 29.2 nV/rtHz | ss_hot | gm1 extracted | ci-8995cb6 |

The untrimmed first-stage offset is 0.57 to 0.60 mV RMS over the corners and the trimmed one
0.187 to 0.202 mV. The offset with the code at 27 C and 1.8 V (vos_trimmed_at_trim) gives ratios
of 2.95 to 3.05, within 1% of those at the corners, so drift between the trim condition and the
corner costs almost nothing, and the ratio is set by the search at the trim condition. The
stretch ratio of 4 is missed at every corner and stands in signoff/pending; why the search
leaves 0.19 mV was not traced in this issue. The search of ss_hot seed 11, the worst trimmed
seed, run again with the comparator's inputs and latch nodes saved (run ci-sshot-s11-latch),
reproduced its 14 decisions, and in each the latch side that fell followed the sign of
v(OUTP,OUTN), with 42 to 46 time points in the first 4 ns after the edge. Two comparisons had
under 5 mV on the first-stage outputs and were decided by gm2's own offset, about 5 mV there,
which is some 20 uV at the gm1 input; the 20 mV threshold of the wrong-decision row leaves them
out. The system bench printed no wrong decision at any
corner, and no late one at tt, ss_hot and ff_cold; at ss_cold it counted two decision changes
at 2.58 and 2.92 ms, after DONE, with the trim clock stopped (section 2.3 below, and
signoff/pending).

### 2.1 Static and chopped gain

The stab bench prints the static closed-loop gain at 500 Hz: 39.938 dB (tt), 39.943 dB (ss_hot),
39.920 dB (ss_cold) and 39.947 dB (ff_cold), 0.61% to 0.92% under Cin/Cfb, inside the plan's
budget of 1.5%. The chopped gain of tb lies 0.14% (ff_cold), 0.22% (tt), 0.87% (ss_hot) and
0.88% (ss_cold) under it, inside the budget of 1%. The differential loop crosses over between
4.28 kHz (ss_hot) and 7.23 kHz (ff_cold). All from ci-8995cb6, gm1 extracted.

### 2.2 Crossings

Each block's shortest bench was run once at two crossings, gm1 extracted: X1, ff at 1.62 V and
125 C with low resistors and low MIM capacitance, and X2, ss at 1.62 V and 125 C with high
resistors and low MIM capacitance. signoff sets the resistor and capacitor corner with the
process corner, so the X2 decks are the ss_hot decks of stab and tb run by hand with the kit's
cap-low files in place of the cap-high ones. The slow and cold crossing is the ss_cold corner of
CI. Runs are named in section 4.

| bench | figure | X1 | X2 | run |
|---|---|---|---|---|
| stab | static gain, under Cin/Cfb | 39.841 dB, 1.82%: misses the budget of 1.5% | 39.921 dB, 0.92% | x1-stab-2pr, g-x1-stab, g-x2-stab |
| stab | pm_diff, pm_cm1, pm_cm1 with one / two / four slices, pm_cm2 | 87.1, 95.2, 83.4 / 77.2 / 67.2, 83.2 deg | 86.9, 95.2, 83.5 / 77.4 / 67.5, 83.1 deg | g-x1-stab, g-x2-stab |
| tb | chopped gain, under the static gain | 39.803 dB, 0.44% | 39.888 dB, 0.38% | g-x1-tb, g-x2-tb |
| tb | supply current | 17.2 uA | 15.5 uA | g-x1-tb, g-x2-tb |
| headroom | least margin of a slice device | 15.04 mV | not run: no capacitor enters the operating point, so it is ss_hot's 41.2 mV | f-headroom |
| noise | input noise at 50 kHz | 27.3 and 27.4 nV/rtHz | not run | x1-noise |
| decision_op | path current, TEST low / largest distance from a rail | 38.9 nA / 14 uV | not run | x1-decision-op-f |
| trim, 16 seeds | wrong and late decisions | 0 and 0 | not run | g-x1-trim |
| trim, 16 seeds | offset ratio at the crossing / with the code at 27 C and 1.8 V | 2.89 / 3.05 | not run | g-x1-trim |
| trim, 16 seeds | worst trimmed offset | 0.42 mV | not run | g-x1-trim |

At X1 the static gain misses its budget by 0.3%; the attempts are in doc/failures.rst, section
7.10, and the row stands in signoff/pending. The decision path draws 38.9 nA there, above the
10 nA that its own row holds at the four corners: every node rests within 14 uV of a rail, and
34.6 nA of it is the off-state leakage of the latch comparator's tail (W 4, L 0.15) at ff and
125 C, the kit cells drawing the rest (run x1-decision-op). The ripple transient of the trim
bench runs only at ss_hot, so ripple was not measured at X1.

### 2.3 The system bench at ss_cold

In ci-8995cb6 the system bench at ss_cold printed late_decisions = 2: the latch output rose at
2.58 ms and fell at 2.92 ms, after DONE and with the trim clock held low, while the amplifier ran
in closed loop with the found code. The same deck, run again with the latch's nodes saved (run
sys-sscold-latch), showed both changes within 4 to 13 ns of a chopping-clock edge, with the
latch clock and reset low and both set-reset inputs at 1.62 V, so the cross-coupled output
stage changed state with no input and ideal supplies. That is the simulator, whose loose
truncation tolerance after 1.9 ms lets a step across a clock edge land in the latch's other
state, as in doc/failures.rst, section 7.6. trim_ctrl does not read the latch after DONE, so the
code and the gain rows are not touched. The count stands as printed, and the item stays in
signoff/pending until the bench holds the tight tolerance on the latch or the latch is held in
reset after DONE.

### 2.4 gm1 and the offset table

gm1 is drawn (make layout, layout/gm1.png) and judged by signoff/gm1.toml, which ended SIGNOFF
PASS in ci-8995cb6: 58,989 um2, 5.26 pF of wiring, DRC and LVS clean (272 devices and 27 ports),
Gm1 142.5 uS at ss_hot against at least 125 uS, and its planted layout fault caught.

`make mc` ran as mc-452617c on the schematic: 16 seeds at each of tt, ss and ff, each code found
at 27 C and 1.8 V, with no failed simulation and no wrong or late decision in its 48 searches.
The next table gives its RMS offsets over the nine supply and temperature conditions.

| process | untrimmed RMS | trimmed RMS | ratio | worst trimmed |
|---|---|---|---|---|
| tt | 595.5 to 612.0 uV | 167 to 170 uV | 3.50 to 3.65 | 378 uV (1.98 V, 27 C) |
| ss | 598.5 to 616.5 uV | 168 to 175 uV | 3.43 to 3.66 | 390 uV (1.62 V, -40 C) |
| ff | 593.6 to 597.6 uV | 169 to 177 uV | 3.37 to 3.52 | 374 uV (1.98 V, 27 C) |

The model rows, the logic bench, the flow, two of the four planted faults and the datasheet are
not built yet. Rows that are not met, and parts that are not built, stand in signoff/pending
with their reasons.

## 3. Use

The project needs ngspice 45, xschem, Verilator, Icarus Verilog, Python 3 with numpy and pytest,
the SKY130 kit (sky130A) under `$PDK_ROOT`, and the sign-off tool `signoff`. Only `SIGNOFF PASS`,
the last line of a `signoff run`, is signed off; `SIGNOFF OPEN` means that all that failed is on
the pending list.

| command | what it does |
|---|---|
| `make tb CORNER=ss VDD=1.62 TEMP=125` | closed-loop testbench, 1 mV at 500 Hz through 350 ohm; prints gain, ripple and supply current |
| `make trim SEED=7 CORNER=tt` | production trim on transistors through the cosimulated logic; prints the code and the offsets before and after trim |
| `make mc` | the production trim of seeds 1 to 16 at tt, ss and ff, each code found at 27 C and 1.8 V; prints the untrimmed and trimmed offset table at 1.62, 1.8 and 1.98 V and -40, 27 and 125 C |
| `make test` | builds netlists and the cosimulation library, runs the project's tests and `signoff run signoff/hammer_slice.toml`, and prints signoff/pending |

`make trim` also takes `VDD` and `TEMP`, at which the offsets are read after the trim at 27 C
and 1.8 V.

`make mc` is not part of `make test`. It writes each seed's decks and the table into
build/mc/MC_RUN, named after the commit unless MC_RUN is given. MC_JOBS sets how many
simulations run at a time (2), and MC_CORNERS and MC_SEEDS shorten the run, as in
`make mc MC_CORNERS=tt MC_SEEDS="1 2"`. A failed simulation stands in the table as failed, with
its reason below the table, and makes the command exit non-zero.

## 4. Recorded runs

Each figure quoted in the project's documents comes from one of the runs in the next table.

| run | what was run | date |
|---|---|---|
| ci-9ec685a | `.ci/run` in a fresh clone of commit 9ec685a with an empty HOME, after the review's changes to comments, the trim-clock generator's form and its tests: exit 0 in 27.1 minutes (1628 s), every row value identical to ci-8995cb6, and late_decisions = 2 again in the system bench at ss_cold | 2026-12-24 |
| ci-8995cb6 | `.ci/run` in a fresh clone of commit 8995cb6 with an empty HOME: `make test`, which runs `make layout`, `signoff run signoff/gm1.toml` and `signoff run signoff/hammer_slice.toml`, every bench at every corner with gm1 extracted, 16 seeds per corner in the trim bench | 2026-12-24 |
| ci-0f17ae7 | `.ci/run` in a fresh clone of commit 0f17ae7 with an empty HOME: `make test`, which runs `make layout`, `signoff run signoff/gm1.toml` and `signoff run signoff/hammer_slice.toml`, every bench at every corner with gm1 extracted, 16 seeds per corner in the trim bench | 2026-12-23 |
| ci-ee4c0cf | `.ci/run` in a fresh clone of commit ee4c0cf with an empty HOME: `make test`, which runs `signoff run signoff/hammer_slice.toml`, every bench at every corner, 16 seeds per corner in the trim bench | 2026-12-23 |
| signoff-7239df6 | `make test` at commit 7239df6, where the trim bench still ran without the kit's compatibility mode (doc/failures.rst, section 6.3) | 2026-12-23 |
| gmin-seed12 | at commit 7239df6, the two offset decks of the trim bench for seed 12 at tt, run again at gmin 1e-12, 1e-15 and 1e-18 | 2026-12-23 |
| ripple-flp0-seed12 | at commit 7239df6, the ripple deck of the trim bench for seed 12 at tt, run again with every FLP at 0 | 2026-12-23 |
| static-gain | the noise bench at tt and ss_cold, run again as an AC analysis at 500 Hz | 2026-12-23 |
| block benches | first-cut benches of each leaf cell at the four corners, kept only in scratch folders, not in the repository | 2026-12-23 |
| redraw-netgen | netgen matching of each hand-drawn leaf schematic against the netlist of its first cut, in a scratch folder | 2026-12-23 |
| trim-tt-seed3, trim-tt-seed7 | `make trim CORNER=tt SEED=3` and `SEED=7` on the schematic, with the latch of the first-cut review | 2026-12-23 |
| search-ss-seed6 | the search deck of `make trim CORNER=ss VDD=1.62 TEMP=125 SEED=6`, the trim condition of ss_hot, run with and without the resolved trim-clock edges (doc/failures.rst, section 7.6) | 2026-12-23 |
| trim-ss_hot-seed6 | `make trim CORNER=ss VDD=1.62 TEMP=125 SEED=6` on the schematic with the lvt cascodes | 2026-12-23 |
| headroom-extracted | `signoff sim signoff/hammer_slice.toml headroom` at the four corners and at ff, 1.62 V, 125 C, gm1 extracted, for four widths of MPCR | 2026-12-23 |
| mc-short-tt | `make mc MC_CORNERS=tt MC_SEEDS="1 2"` on the schematic, before the bias change of the headroom fix | 2026-12-23 |
| x2-stab-f8b4cbe | the stab deck of `signoff sim signoff/hammer_slice.toml stab --corner ss_hot` at commit f8b4cbe, run by hand with the kit's cap-low files in place of cap-high (X2: ss, 1.62 V, 125 C, res high, cap low), gm1 extracted | 2026-12-23 |
| x2-diag | the deck of x2-stab-f8b4cbe with two pseudo-resistor pairs in series, and with the pseudo-resistors replaced by 1e12 ohm | 2026-12-23 |
| x2-stab-2pr | the X2 stab deck, made as x2-stab-f8b4cbe, at commit a882605 (two pairs) | 2026-12-24 |
| w-stab, w-tb-sscold | `signoff sim ... stab` at tt, ss_hot, ss_cold and ff_cold, and tb at ss_cold, at commit a882605, gm1 extracted | 2026-12-24 |
| x1-stab-2pr | `signoff sim -j 1 signoff/hammer_slice.toml stab --corner ff_cold --at vdd=1.62 --at temp=125` (X1: ff, 1.62 V, 125 C, res low, cap low) at a882605 and again at 75e63a0, gm1 extracted | 2026-12-24 |
| x1-cm1-op | operating points of the X1 stab deck in normal mode and in trim mode with one slice, gm1 from its schematic, with and without the pull-downs of the disabled slices | 2026-12-24 |
| x1-gain-diag | the X1 stab deck of x1-stab-2pr, changed one thing at a time in its netlist: 27 C and 85 C, reset switches removed, pseudo-resistors of 1e12 ohm, L = 1, three, four, six and eight pairs, and four pairs with Cm at MF 18 and 16 | 2026-12-24 |
| pr4-diag | the stab decks of w-stab and x2-stab-2pr with four pseudo-resistor pairs in their netlists | 2026-12-24 |
| x1-decision-op | `signoff sim ... decision_op` at X1, and its deck again with each cell on its own supply | 2026-12-24 |
| x1-trim-repeat | `signoff sim -j 2 ... trim` at X1 at commit d06c3e6, stopped after eight samples | 2026-12-24 |
| x1-search-s2 | the search deck of sample 2 of x1-trim-repeat with the comparator's nodes saved, with the repeated trim clock and with the clock written out | 2026-12-24 |
| mc-75e63a0, mc-cb3a2ec | `make mc MC_JOBS=4`, stopped: the first after 44 seeds (repeated trim clock), the second after 15 tt seeds (four pseudo-resistor pairs) | 2026-12-24 |
| f-headroom | `signoff sim -j 1 ... headroom --corner ff_cold` at commit 24df834 (the corner and X1), gm1 extracted | 2026-12-24 |
| g-x1-stab, g-x1-tb, g-x1-trim, g-sshot, g-x2-stab, g-x2-tb | at commit 452617c, gm1 extracted: at X1 `signoff sim -j 1` of stab and tb, and `signoff sim -j 2 ... trim` (16 seeds); at ss_hot stab and tb; at X2 the stab and tb decks of ss_hot, run by hand with the cap-low files | 2026-12-24 |
| x1-noise, x1-decision-op-f | `signoff sim -j 1 ... noise` at X1 at commit a882605 (two pairs, before the slice pull-downs) and at cb3a2ec (four pairs, with them); decision_op at X1 at cb3a2ec, whose decision path is that of 452617c | 2026-12-24 |
| mc-452617c | `make mc MC_JOBS=4` at commit 452617c, on the schematic: 16 seeds at tt, ss and ff, each code found at 27 C and 1.8 V, offsets at nine supply and temperature conditions | 2026-12-24 |
| sys-sscold-latch | the system deck of ci-8995cb6 at ss_cold, run again with the latch clock, reset, set-reset inputs and gate inputs saved | 2026-12-24 |
| ci-sshot-s11-latch | the search deck of ss_hot seed 11 from ci-8995cb6, run again with OUTP, OUTN, the latch clock and both set-reset inputs saved | 2026-12-24 |

The next table gives the wall time of each bench in ci-8995cb6, with eight runs in parallel on
eight cores, against the budgets of the first-cut review (F4), taken from the times of the files
in each run folder, from its deck to its last output. The whole of `.ci/run` took 25.4 minutes
(1522 s), inside the aim of 30. The trim, tb and system budgets are not met at every corner
and stay in signoff/pending.

| bench | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| trim, slowest of 16 seeds | 99 s | 171 s (with the ripple transient) | 121 s | 119 s | 90 s |
| tb | 172 s | 164 s | 167 s | 278 s | 180 s |
| system | 253 s | 271 s | 270 s | 443 s | 300 s |
| stab | 28 s | 57 s | 44 s | 38 s | |
| headroom | 11 s | 8 s | 14 s | 12 s (7 s at 1.62 V, 125 C) | |
| noise | | 10 s | | | |
| decision_op | under 1 s | under 1 s | under 1 s | under 1 s | |

The drawn gm1 brings 5 pF of wiring and coupling capacitance into every bench, and the trim
search runs at the tight truncation tolerance that the decision path needs (doc/failures.rst,
sections 7.5 to 7.7 and 7.9).
