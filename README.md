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
with input and output flip switches and an enable. The output chopper demodulates at the
first-stage outputs, and gm2, a PMOS pair with 40 pF Miller capacitors, integrates. The feedback
chopper returns the outputs through 100 fF feedback capacitors, whose pseudo-resistors set the
virtual grounds. Both stages have continuous-time common-mode loops.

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

The figures below come from the run ci-0f17ae7 of section 4, a `signoff run` of the whole
configuration from a clean clone, with the kit's models at the corners of
signoff/hammer_slice.limits.toml: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V,
-40 C) and ff_cold (1.98 V, -40 C). gm1 is simulated from its extracted layout in every bench,
and the other blocks from their schematics, so every row below is on the extracted first stage.

The next table gives each binding row with its worst figure over the corners, then the project's
own rows and the stretch rows.

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| 1. offset ratio, untrimmed to trimmed RMS, 16 seeds | at least 2.5 at every corner | 5.34 (tt 6.10, ss_cold 5.69, ff_cold 5.49) | ss_hot | gm1 extracted |
| 2. worst trimmed first-stage offset, 16 seeds | at most 2 mV | 0.497 mV | ss_hot, seed 7 | gm1 extracted |
| 3. output ripple at fchop, worst of 16 trimmed seeds | at most 100 mV | 32.9 mV | ss_hot, seed 9 | gm1 extracted |
| 4. closed-loop gain at 500 Hz | 39.6 to 40.4 dB | 39.77 dB (tt 39.84, ss_hot 39.79, ff_cold 39.85) | ss_cold | gm1 extracted |
| 5. phase margin, differential loop | at least 50 deg | 86.98 deg | ss_hot | gm1 extracted |
| 5. phase margin, cmfb1, eight slices | at least 50 deg | 57.5 deg | ss_cold | gm1 extracted |
| 5. phase margin, cmfb1, Cm out, one / two / four slices | at least 50 deg | 82.3 / 74.8 / 61.5 deg | ss_cold | gm1 extracted |
| 5. phase margin, cmfb2, lower of normal and trim mode | at least 50 deg | 82.8 deg | ss_cold | gm1 extracted |
| 6. input noise at 50 kHz | at most 45 nV/rtHz | 28.6 nV/rtHz | ss_hot | gm1 extracted, .noise estimate with the choppers static |
| 7. supply current | at most 20 uA | 15.6 uA (ff_cold 15.8 uA, not a row there) | tt | gm1 extracted |
| function_tt, gain after power-up and the on-chip trim | 39.6 to 40.4 dB | 39.84 dB | tt | gm1 extracted |
| function, the same at every corner | 39.6 to 40.4 dB | 39.77 dB (least; tt 39.84, ss_hot 39.78, ff_cold 39.85) | ss_cold | gm1 extracted |
| startup_cm, output common mode 200 us after the ramp | at most 50 mV | 8.3 mV | ss_cold | gm1 extracted |
| function_ripple, ripple after DONE with the found code | at most 100 mV | 1.3 mV | ss_cold | gm1 extracted |
| startup_ripple / startup_diff | at most 100 / 50 mV | 0.64 mV / 17 uV | ss_cold | gm1 extracted |
| trim_wrong_decisions, 16 seeds | 0 at every corner | 0 in all 64 searches | every corner | gm1 extracted |
| trim_late_decisions, 16 seeds | 0 at every corner | 0 in all 64 searches | every corner | gm1 extracted |
| decision_path_idd, TEST low, trim clock low and high | at most 10 nA | 2.2 nA | ss_hot | schematic (kit cells and latch) |
| decision_path_rail, TEST low | at most 50 mV | 1.2 uV | ss_hot | schematic (kit cells and latch) |
| headroom, least vds over max(vdsat, 4 kT/q) of a slice device | at least 15 mV | 41.2 mV | ss_hot | gm1 extracted |
| headroom_fast_hot, the same at ff, 1.62 V, 125 C | at least 15 mV | 15.04 mV | ff, 1.62 V, 125 C | gm1 extracted |
| stretch: offset ratio | at least 4 | 5.34 | ss_hot | gm1 extracted |
| stretch: input noise at 50 kHz | at most 30 nV/rtHz | 28.6 nV/rtHz | ss_hot | gm1 extracted |

The untrimmed first-stage offset is 0.87 to 0.91 mV RMS over the corners and the trimmed one 0.14
to 0.17 mV. The offset with the code at 27 C and 1.8 V (vos_trimmed_at_trim) gives ratios within
7% of those at the corners, so drift between the trim condition and the corner costs little.

The stab bench also prints the static closed-loop gain at 500 Hz, 39.836 dB (ss_hot) to 39.874
dB (tt and ff_cold). The chopped gain of tb lies 0.25% (ff_cold) to 0.93% (ss_cold) under it, inside the plan's budget of 1%. The static gain lies 1.42%
(tt) to 1.83% (ss_hot) under Cin/Cfb, outside the plan's budget of 1.5% at the slow corners,
which stays in signoff/pending. The differential loop crosses over between 4.2 kHz (ss_hot) and
7.1 kHz (ff_cold).

gm1 is drawn (make layout, layout/gm1.png) and judged by signoff/gm1.toml, which ended SIGNOFF
PASS in ci-0f17ae7: 57,124 um2, 5.04 pF of wiring, DRC and LVS clean (256 devices), Gm1 142.5 uS
at ss_hot against at least 125 uS, and its planted layout fault caught. The model rows, the logic
bench, the flow, two of the four planted faults and the datasheet are not built yet.

`make mc` has been run only as mc-short-tt, at tt for seeds 1 and 2 and before the bias change
of the headroom fix: the untrimmed offset was 0.42 to 0.47 mV RMS and the trimmed one 51 to 68 uV
RMS over the nine supply and temperature conditions, ratios 6.3 to 9.2, with no failed
simulation. Its full run of 16 seeds at tt, ss and ff takes about three hours at two jobs and has
not been made.

Rows that are not met, and parts that are not built, stand in signoff/pending with their
reasons.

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

The next table gives the wall time of each bench in ci-0f17ae7, with eight runs in parallel on
eight cores, against the budgets of the first-cut review (F4). The whole of `.ci/run` took
90 minutes, against the aim of 30, so the time budgets stay in signoff/pending.

| bench | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| trim, slowest of 16 seeds | 430 s | 494 s | 450 s | 406 s | 90 s |
| tb | 680 s | 745 s | 632 s | 1180 s | 180 s |
| system | 1497 s | 1257 s | 1297 s | 2023 s | 300 s |
| stab | 31 s | 60 s | 43 s | 41 s | |
| headroom | 17 s | 12 s | 16 s | 6 s (8 s at 1.62 V, 125 C) | |
| noise | | 8 s | | | |

The drawn gm1 brings 5 pF of wiring and coupling capacitance into every bench, and the trim
search runs at the tight truncation tolerance that the decision path needs (doc/failures.rst,
sections 7.5 to 7.7).
