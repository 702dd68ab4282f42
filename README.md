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
      OUTP --> NAND2 (TEST) --> decision flip-flop --> trim_ctrl;   DONE, SDO out
```

The input chopper modulates the bridge signal to 50 kHz ahead of the 10 pF input capacitors.
The eight slices of gm1 are cascoded inverter-based transconductors on lvt input devices, each
with input and output flip switches and an enable. The output chopper demodulates at the
first-stage outputs, and gm2, a PMOS pair with 40 pF Miller capacitors, integrates. The feedback
chopper returns the outputs through 100 fF feedback capacitors, whose pseudo-resistors set the
virtual grounds. Both stages have continuous-time common-mode loops.

In trim mode (TEST high) the choppers halt in phase 1, the virtual grounds are shorted, Cm is
switched out and gm2 serves as the comparator. Each comparison takes two cycles of the 20 kHz
trim clock, the first with the gm2 inputs equalised. After the 14th comparison DONE rises,
RESET is held for one cycle, the amplifier returns to closed loop with the found code, and each
further trim-clock rising edge shifts the code out on SDO, MSB first. With TEST low the slices
take FLP[7:0] through kit multiplexers at transistor level, so normal mode never depends on the
logic.

The blocks are listed in the following table.

| block | file | view |
|---|---|---|
| slice, gm1, cmfb1, gm2, cmfb2, bias | cells/*.sch, drawn in xschem | xschem schematic |
| chopper, capnet, clkgen | cells/*.sch, drawn in xschem | xschem schematic |
| ccia (analog core, wire-load estimates) | spice/ccia.spice | SPICE |
| hammer_slice (top level, kit standard cells) | spice/hammer_slice.spice | SPICE |
| trim_ctrl and its cosimulation wrapper | rtl/trim_ctrl.sv, rtl/trim_cosim.sv | SystemVerilog |

## 2. Results

The figures below come from `signoff` runs on the schematic (no block is drawn yet), with the
kit's models at the corners of signoff/hammer_slice.limits.toml: tt (1.8 V, 27 C), ss_hot
(1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Each row names the run that
made it.

The next table gives each binding row with its worst figure over the corners, and the stretch
rows after them. Every figure is from the run ci-ee4c0cf of section 4.

| row | limit | worst figure | where | view |
|---|---|---|---|---|
| 1. offset ratio, untrimmed to trimmed RMS, 16 seeds | at least 2.5 at every corner | 2.66 (tt 3.94, ss_hot 2.76, ff_cold 3.39) | ss_cold | schematic |
| 2. worst trimmed first-stage offset, 16 seeds | at most 2 mV | 0.618 mV | ss_hot, seed 6 | schematic |
| 3. output ripple at fchop, worst of 16 trimmed seeds | at most 100 mV | 36.6 mV | ss_hot, seed 13 | schematic (row asks for the extracted first stage) |
| 4. closed-loop gain at 500 Hz | 39.6 to 40.4 dB | 40.33 dB (least 39.81 dB) | ss_cold | schematic (row asks for the extracted first stage) |
| 5. phase margin, differential loop | at least 50 deg | 86.7 deg | ss_hot | schematic |
| 5. phase margin, cmfb1, eight slices | at least 50 deg | 66.0 deg | ss_cold | schematic |
| 5. phase margin, cmfb1, Cm out, one / two / four slices | at least 50 deg | 84.2 / 78.7 / 68.7 deg | ss_cold | schematic |
| 5. phase margin, cmfb2, lower of normal and trim mode | at least 50 deg | 82.7 deg | ss_cold | schematic |
| 6. input noise at 50 kHz | at most 45 nV/rtHz | 27.7 nV/rtHz | ss_hot | schematic, .noise estimate with the choppers static |
| 7. supply current | at most 20 uA | 15.5 uA | tt | schematic |
| function_tt, gain after power-up and the on-chip trim | 39.6 to 40.4 dB | 39.87 dB | tt | schematic |
| function, the same at every corner | 39.6 to 40.4 dB | 40.23 dB (least 39.80 dB) | ss_cold | schematic |
| startup_cm, output common mode 200 us after the ramp | at most 50 mV | 7.5 mV | ss_cold | schematic |
| startup_ripple / startup_diff | at most 100 / 50 mV | 41 nV / 2.7 nV | ss_cold / tt | schematic |
| function_ripple, ripple after DONE with the found code | at most 100 mV | 2.2 mV | ss_cold | schematic |
| stretch: offset ratio | at least 4 | 2.66 | ss_cold | schematic |
| stretch: input noise at 50 kHz | at most 30 nV/rtHz | 27.7 nV/rtHz | ss_hot | schematic |

The untrimmed first-stage offset is 0.46 to 0.51 mV RMS over the corners. The trim is found at
27 C and 1.8 V, so the ratio is lowest at the two slow corners, whose temperatures lie furthest
from it.

The differential loop crosses over between 4.4 kHz (ss_hot) and 7.1 kHz (ff_cold). At ss_cold
the chopped gain of 40.33 dB (103.9) lies 5% above the static closed-loop gain of 98.6 at
500 Hz (run static-gain), which leaves 0.07 dB to the limit. Its cause is not found yet.

gm1 is drawn (make layout) and judged by signoff/gm1.toml, but the benches above still simulate its schematic. The model rows, the logic bench, the flow and three of the four planted faults are not built yet.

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
| ci-ee4c0cf | `.ci/run` in a fresh clone of commit ee4c0cf with an empty HOME: `make test`, which runs `signoff run signoff/hammer_slice.toml`, every bench at every corner, 16 seeds per corner in the trim bench | 2026-12-23 |
| signoff-7239df6 | `make test` at commit 7239df6, where the trim bench still ran without the kit's compatibility mode (doc/failures.rst, section 6.3) | 2026-12-23 |
| gmin-seed12 | at commit 7239df6, the two offset decks of the trim bench for seed 12 at tt, run again at gmin 1e-12, 1e-15 and 1e-18 | 2026-12-23 |
| ripple-flp0-seed12 | at commit 7239df6, the ripple deck of the trim bench for seed 12 at tt, run again with every FLP at 0 | 2026-12-23 |
| static-gain | the noise bench at tt and ss_cold, run again as an AC analysis at 500 Hz | 2026-12-23 |
| block benches | first-cut benches of each leaf cell at the four corners, kept only in scratch folders, not in the repository | 2026-12-23 |

The next table gives the wall time of each bench in ci-ee4c0cf, with eight runs in parallel on
eight cores, against the budgets of the plan. The whole of `.ci/run` took 31 minutes, over the
30-minute aim.

| bench | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| trim, slowest of 16 seeds | 145 s | 148 s | 149 s | 160 s | 120 s |
| tb | 273 s | 283 s | 258 s | 470 s | 240 s |
| system | 396 s | 345 s | 364 s | 770 s | 360 s |
| stab | 17 s | 28 s | 18 s | 20 s | |
| noise | | 6 s | | | |

The trim bench, the testbench and the system bench are over their budgets, the last two most at
ff_cold. This is an open item.
