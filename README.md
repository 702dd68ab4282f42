# hammer-slice

hammer-slice is a chopper-stabilised, capacitively-coupled instrumentation amplifier with a
closed-loop gain of 100, delivered as an analog macro on SKY130 1.8 V devices for the
bridge-sensor input of a pressure and strain transmitter. Its first stage is eight identical
slices, whose polarities are set at production test so that their offsets cancel (amplifier
slicing, after "A Chopper Instrumentation Amplifier with Amplifier Slicing Technique for Offset
Reduction", T. N. Lin, B. Wang, S. B. Belhaouari and A. Bermak, section III). The search takes 14
comparisons, runs from a test pin, and its 8-bit code is read out on a serial port and fused
back onto the FLP[7:0] pins.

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
      OUTP, OUTN --> latch (StrongARM, set-reset, reset outside the search) --> trim_ctrl;   DONE, SDO out
```

## 1. Results

The project is signed off by `signoff`, a tool that it needs and does not contain: `signoff run
signoff/gm1.toml` judges the drawn first stage and `signoff run signoff/hammer_slice.toml` the
whole amplifier, its logic and its flow. Only `SIGNOFF PASS`, the last line of a run, is signed
off. Run ci-63844fd (doc/runs.rst), a clean clone through `.ci/run`, ended SIGNOFF PASS on both:
every row and goal met, and the four planted faults caught. The corners are tt (1.8 V, 27 C),
ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). gm1 is simulated
from its extracted layout in every bench and the other blocks from their schematics, which is
why signoff prints "met on the schematic". The items still open are in signoff/pending.

The next table gives the worst figure of each binding row over the corners, then the main
function, the model, the logic and the stretch rows. doc/datasheet.rst gives every row.

| row | limit | worst figure | where | view | run |
|---|---|---|---|---|---|
| 1. offset ratio, untrimmed to trimmed RMS, 16 seeds | at least 2.5 | 2.95 (tt 3.04, ss_cold 2.96, ff_cold 3.05) | ss_hot | gm1 extracted | ci-63844fd |
| 2. worst trimmed first-stage offset, 16 seeds | at most 2 mV | 0.429 mV | ss_hot, seed 11 | gm1 extracted | ci-63844fd |
| 3. output ripple at fchop, worst of 16 trimmed seeds | at most 100 mV | 18.2 mV | ss_hot, seed 11 | gm1 extracted | ci-63844fd |
| 4. closed-loop gain at 500 Hz | 39.6 to 40.4 dB | 39.84 dB (tt 39.92, ss_hot 39.87, ff_cold 39.94) | ss_cold | gm1 extracted | ci-63844fd |
| 5. phase margin, differential / cmfb1 / cmfb2 loop | at least 50 deg | 87.0 / 60.9 / 82.6 deg | ss_hot / ss_cold / ss_cold | gm1 extracted | ci-63844fd |
| 5. phase margin, cmfb1 in trim, one / two / four slices | at least 50 deg | 82.6 / 75.4 / 62.6 deg | ss_cold | gm1 extracted | ci-63844fd |
| 6. input noise at 50 kHz | at most 45 nV/rtHz | 29.2 nV/rtHz | ss_hot | gm1 extracted, .noise estimate with the choppers static | ci-63844fd |
| 7. supply current | at most 20 uA | 15.6 uA | tt | gm1 extracted | ci-63844fd |
| function, gain after power-up and the on-chip trim | 39.6 to 40.4 dB | 39.84 dB (tt 39.92) | ss_cold | gm1 extracted | ci-63844fd |
| decisions against v(O1P,O1N), or late, in 64 searches and 4 power-ups | 0 | 0 | every corner | gm1 extracted | ci-63844fd |
| model ratio against the transistors at tt | within 20% | 1.4% (model 3.080, transistors 3.038) | tt | model on transistor block runs, gm1 extracted | ci-63844fd |
| logic bench failures / cases / unknown outputs after reset | 0 / at least 100 / 0 | 0 / 128 / 0 | no corner | RTL with the kit's Verilog cell models | ci-63844fd |
| trim_ctrl routed: setup / hold slack, 5% derate; router violations | at least 0; 0 | 24995 / 0.855 ns slow, 24998 / 0.238 ns fast; 0 | slow and fast Liberty | routed and extracted block (RCX) | ci-63844fd |
| stretch: offset ratio / input noise | at least 4 / at most 30 nV/rtHz | 2.95, missed / 29.2 nV/rtHz | ss_hot | gm1 extracted | ci-63844fd |

The stretch ratio of 4 is missed at every corner. The model gives its cause: the search reaches
4.10 over a population, and CI's 16 seeds lie at the 12th percentile of 16-seed sets
(doc/verification.rst, section 5).

## 2. Design

The input chopper modulates the bridge signal to 50 kHz ahead of the 10 pF input capacitors.
The eight slices of gm1 are cascoded inverter-based transconductors on lvt input devices, each
with input and output flip switches and an enable. The output chopper demodulates at the
first-stage outputs, and gm2, a PMOS pair with 40 pF Miller capacitors, integrates. The feedback
chopper returns the outputs through 100 fF feedback capacitors, whose pseudo-resistors set the
virtual grounds. Both stages have continuous-time common-mode loops.

In trim mode (TEST high) the choppers halt, the virtual grounds are shorted, Cm is switched out
and gm2 drives a StrongARM latch comparator. Each comparison takes two cycles of the 20 kHz trim
clock, and trim_ctrl flips an odd group when the comparator reads its offset as positive and an
even group when it reads it as negative. After the 14th comparison DONE rises, the amplifier
returns to closed loop with the found code, and the code is shifted out on SDO, MSB first. With
TEST low the slices take FLP[7:0] through kit multiplexers at transistor level, so normal mode
never depends on the logic, and the latch is held in reset. doc/datasheet.rst gives the pins,
modes and tester steps.

The blocks are listed in the following table.

| block | file | view |
|---|---|---|
| slice, gm1, cmfb1, gm2, cmfb2, bias, chopper, capnet, clkgen, latch | cells/*.sch | xschem schematic |
| gm1 layout, slices interdigitated on a common centroid | layout/gm1.tcl (make layout), layout/gm1.png | Magic layout, extracted by signoff |
| ccia (analog core) and hammer_slice (top level with kit standard cells) | spice/ccia.spice, spice/hammer_slice.spice | SPICE |
| trim_ctrl and its cosimulation wrapper | rtl/trim_ctrl.sv, rtl/trim_cosim.sv | SystemVerilog |
| logic testbench and its boundary netlist | rtl/tb/*.sv, benches/logic.py, benches/boundary.py | SystemVerilog, Icarus |
| OpenROAD flow of trim_ctrl | flow/flow.sh, flow/config.mk, flow/constraint.sdc, flow/trim_ctrl.png | ORFS on sky130hd |
| error and noise model | model/*.py, model/tables/tt.txt (generated by model/collect.py) | Python |
| datasheet generator | datasheet/*.py (make datasheet), doc/datasheet/ (generated) | Python |

## 3. Use

The project needs ngspice 45, xschem, Magic, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for the
datasheet's plots), the SKY130 kit (sky130A) under `$PDK_ROOT`, and `signoff`. `.ci/run` runs
`make test` from a clean clone.

| command | what it does |
|---|---|
| `make tb CORNER=ss VDD=1.62 TEMP=125` | closed-loop testbench, 1 mV at 500 Hz through 350 ohm; prints gain, ripple and supply current |
| `make trim SEED=7 CORNER=tt` | production trim on transistors through the cosimulated logic; prints the offsets before and after trim, FLP[7:0] to fuse in binary (FLP7 first) and hexadecimal, then the diagnosis figures |
| `make mc` | the trim of seeds 1 to 16 at tt, ss and ff, each code found at 27 C and 1.8 V; prints the untrimmed and trimmed offset table at three supplies and three temperatures (MC_JOBS, MC_CORNERS, MC_SEEDS) |
| `make model N=20000` | the error and noise model on the block runs of model/tables/tt.txt |
| `make layout`, `make layout-png` | draws gm1 with Magic into build/layout, and its picture |
| `make logic` | the logic testbench in Icarus; prints failures, cases and unknown outputs after reset |
| `make flow` | trim_ctrl through ORFS into build/flow, then its timing at the slow and fast Liberty views |
| `make test` | netlists, cosimulation library, layout, the project's tests, then `signoff run` of both configurations, and prints signoff/pending |
| `make datasheet RUN_NAME=NAME` | rebuilds the tables and plots of doc/datasheet.rst from the sign-off folder SIGNOFF_DIR (build/signoff, as `make test` leaves it) of run NAME |
| `make distortion` | closed loop with 2 mV at 500 Hz and 2 kHz at the four corners, outside CI; writes doc/datasheet/distortion.rst |

`make datasheet` needs the outputs of a whole sign-off run, so on a fresh clone it follows
`make test`. On seed 7 at tt (run trim-tt-seed7-report, schematic) `make trim` prints:

```
first-stage offset at 1.8 V and 27 C, FLP = 0       -0.5046 mV
first-stage offset at 1.8 V and 27 C, trimmed       -0.2347 mV
FLP[7:0] to fuse, FLP7 first               01001011  (0x4B)
```

## 4. CI time

The next table gives the wall time of each bench in run ci-63844fd, with eight runs in parallel
on eight cores, from its deck to its last output, against the per-run budgets of the design
review (F4). The whole of `.ci/run` took 22.7 minutes (1360 s), inside the aim of 30 minutes.

| bench | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| trim, slowest of 16 seeds | 95 s | 119 s (with the ripple transient) | 85 s | 97 s | 90 s |
| model, slowest of 16 seeds | 129 s | | | | |
| tb | 116 s | 128 s | 131 s | 204 s | 180 s |
| system | 222 s | 224 s | 222 s | 360 s | 300 s |
| stab | 27 s | 55 s | 42 s | 38 s | |
| headroom | 11 s | 9 s | 15 s | 13 s (8 s at 1.62 V, 125 C) | |
| noise, ripple_model, decision_op | 3 s | 9 s, 2 s, 3 s | 3 s | 3 s | |
| logic, flow (no corner) | 1 s, 117 s | | | | |

The fault reruns took 5 s (island_well_vdd, in signoff/gm1.toml), 96 s (feedback_polarity,
stab at the four corners), 5 s (miller_units, ripple_model at ss_hot) and 1 s (pair_order,
logic). The signoff run of hammer_slice took 1228 s for its rows and 97 s for its faults. The
same circuits and decks took 30.0 minutes in run ci-ed7a9cb an hour earlier and 24.9 minutes in
ci-78ce65a an hour later, so the host's speed moves the total by minutes. The budgets of the trim,
tb and system runs are not met at every corner and stay in signoff/pending (doc/failures.rst,
sections 7.9 and 9.3).

## 5. Documents

| document | contents |
|---|---|
| doc/datasheet.rst | description, pins, modes, electrical characteristics, production test, model, layout, distortion |
| doc/verification.rst | gain budget, crossings, the latch outside the search, offset table over supply and temperature, the model over a population |
| doc/design_review.rst | the faults found in the plan and in each review, their fixes and the runs that cover them |
| doc/failures.rst | each design failure with its cause and fix, and the attempts at rows still open |
| doc/runs.rst | every run that a document quotes |
| signoff/pending | the items still open, printed by every CI run |
