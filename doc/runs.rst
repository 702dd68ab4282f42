==============
Recorded runs
==============

Every figure quoted in the project's documents names one of the runs below. Run folders are
kept in build/ and are not committed. "gm1 extracted" means that gm1 was simulated from its
extracted layout and the other blocks from their schematics.

The runs are listed in the next table, newest first.

.. list-table::
   :header-rows: 1
   :widths: 18 66 16

   * - Run
     - What was run
     - Date
   * - ci-78ce65a
     - ``.ci/run`` in a fresh clone of commit 78ce65a with an empty HOME, after the logic
       testbench's mode changes became one loop and the datasheet's reader was shared: SIGNOFF PASS
       on both configurations, every figure equal to ci-63844fd, the four planted faults caught:
       exit 0 in 24.9 minutes (1494 s)
     - 2026-12-24
   * - trim-sshot-s11-latch
     - the search deck of seed 11 at ss_hot from ci-63844fd, run alone with v(OUTP,OUTN), the latch
       clock and the latch's setb and resetb saved besides its own nodes (52 s)
     - 2026-12-24
   * - ci-63844fd
     - ``.ci/run`` in a fresh clone of commit 63844fd with an empty HOME, as ci-ed7a9cb: SIGNOFF
       PASS on both configurations, every figure equal to ci-ed7a9cb, the four planted faults
       caught: exit 0 in 22.7 minutes (1360 s). Then, in the same clone with an empty HOME, each
       exiting 0: ``make logic`` (0 failures, 128 cases), ``make model N=20000`` (ratio 4.10),
       ``make layout``, ``make flow`` (114 s, the slacks of the flow bench), ``make tb CORNER=ss
       VDD=1.62 TEMP=125`` (39.90 dB, 15.5 uA, schematic), ``make trim SEED=7 CORNER=tt``
       (01001011, 0x4B), ``make mc MC_CORNERS=tt MC_SEEDS=1`` (code 253, no wrong or late decision)
       and ``make datasheet RUN_NAME=ci-63844fd`` (the committed tables)
     - 2026-12-24
   * - datasheet-ci-63844fd
     - ``make datasheet SIGNOFF_DIR=build/runs/ci-63844fd RUN_NAME=ci-63844fd``, the committed
       tables and plots of doc/datasheet.rst
     - 2026-12-24
   * - ci-ed7a9cb
     - ``.ci/run`` in a fresh clone of commit ed7a9cb with an empty HOME: ``make test``, which runs
       ``make layout``, the tests, ``signoff run signoff/gm1.toml`` (SIGNOFF PASS) and ``signoff
       run signoff/hammer_slice.toml`` (SIGNOFF PASS), every bench at every corner with gm1
       extracted, 16 seeds per corner in the trim bench and 16 at tt in the model bench, the logic
       bench, the OpenROAD flow of trim_ctrl and the four planted faults: exit 0 in 30.0 minutes
       (1802 s)
     - 2026-12-24
   * - dist-sscold-nodes
     - the ss_cold deck of distortion-e312f2d at 2 kHz, run again for 1.5 ms with the virtual
       grounds, input and feedback plates, first-stage outputs, gm2 inputs and common-mode feedback
       nodes saved
     - 2026-12-24
   * - op-attempts
     - the slice-offset deck of the model bench for seed 1 at tt and the stab deck at ss_hot from
       ci-ed7a9cb, run alone with the operating-point settings of doc/failures.rst, section 9.3,
       and the search deck of trim seed 1 at tt run alone twice (56 s and 85 s)
     - 2026-12-24
   * - datasheet-ci-ed7a9cb
     - ``make datasheet SIGNOFF_DIR=build/runs/ci-ed7a9cb RUN_NAME=ci-ed7a9cb``, the tables and
       plots of doc/datasheet.rst and the .ac sweeps of the static loop
     - 2026-12-24
   * - flow-b9dbf40
     - ``make flow`` and ``signoff sim -j 1 signoff/hammer_slice.toml flow --corner tt`` at commit
       b9dbf40: 168 s wall and 214 s CPU on two cores for the flow
     - 2026-12-24
   * - logic-b91699a
     - ``make logic`` at commit b91699a, and again in copies of the tree with
       tests/faults/pair_order.patch applied and with the flip rule of trim_ctrl reversed
     - 2026-12-24
   * - sys-tt-b08c00e
     - ``signoff sim -j 1 signoff/hammer_slice.toml system --corner tt`` at commit b08c00e, after
       trim_ctrl's clear was rewritten, gm1 extracted
     - 2026-12-24
   * - ci-6a27d4b
     - ``.ci/run`` in a fresh clone of commit 6a27d4b with an empty HOME: ``make test``, which runs
       ``make layout``, the tests, ``signoff run signoff/gm1.toml`` (SIGNOFF PASS) and ``signoff
       run signoff/hammer_slice.toml`` (SIGNOFF OPEN, only the logic and flow rows open), every
       bench at every corner with gm1 extracted, 16 seeds per corner in the trim bench and 16 at tt
       in the model bench, and the three planted faults: exit 0 in 23.1 minutes (1389 s)
     - 2026-12-24
   * - distortion-e312f2d
     - ``make distortion`` at commit e312f2d: ``signoff sim -j 3 benches/distortion.toml distortion
       --at fsig=500,2000``, the closed loop with 2 mV at 500 Hz and 2 kHz at the four corners, gm1
       extracted, 0.5 ms of settling: all eight cases ran, 416 to 743 s each and 27.4 minutes in
       all
     - 2026-12-24
   * - distortion-settle-0.2ms
     - the same before commit e312f2d with 0.2 ms of settling, stopped after tt at both frequencies
       and ss_hot at 500 Hz, whose start-up read as harmonics
     - 2026-12-24
   * - make-model-6a27d4b
     - ``make model N=20000`` at commit 6a27d4b on model/tables/tt.txt, the block runs of
       model-16-a884450
     - 2026-12-24
   * - model-16-a884450
     - ``signoff sim -j 6 signoff/hammer_slice.toml model --corner tt --samples 16`` and ``signoff
       sim -j 1 ... noise --corner ss_hot`` at commit a884450, gm1 extracted, collected into
       model/tables/tt.txt
     - 2026-12-24
   * - model-16-bf88456, trim-16-bf88456
     - the model bench and the trim bench, 16 samples each at tt, at commit bf88456 (before the
       latch reset of 789c7a4 was merged), gm1 extracted
     - 2026-12-24
   * - sys-tt, sys-sshot, sys-sscold, sys-ffcold
     - ``signoff sim -j 1 ... system --corner NAME`` at commit 789c7a4 (latch reset from arm, no
       hold capacitors), gm1 extracted
     - 2026-12-24
   * - sys-sscold-latch-arm
     - the deck of sys-sscold run again with the latch nodes saved
     - 2026-12-24
   * - trim-tt-nocap, trim-tt-nocap-latch
     - ``signoff sim -j 1 ... trim --corner tt --samples 2`` without the hold capacitors, before
       the measurement read the latch reset; its two search decks again with the latch nodes saved
     - 2026-12-24
   * - trim-tt-final, trim-ffcold, trim-sscold, trim-sshot
     - ``signoff sim -j 1 ... trim --corner NAME --samples 2`` at commit 789c7a4, gm1 extracted
     - 2026-12-24
   * - decop-tt-1, decop-ff-wave, decop-final
     - decision_op at tt with the default truncation tolerance, at ff_cold with trapezoidal
       integration and waveforms saved, and the final deck at the four corners (789c7a4)
     - 2026-12-24
   * - rm-sshot, rm-fault-sshot
     - ``signoff sim -j 1 ... ripple_model --corner ss_hot`` at commit d646b22, and in a copy with
       tests/faults/miller_units.patch applied
     - 2026-12-24
   * - stab-ff-miller
     - ``signoff sim -j 1 ... stab --corner ff_cold`` at commit a99cdf2 with both Miller capacitors
       at MF = 2, gm1 extracted
     - 2026-12-24
   * - trim-tt-seed7-report
     - ``make trim SEED=7 CORNER=tt`` at commit a99cdf2 with the report of d646b22, on the
       schematic, and again with ``make model N=20000`` in the clone of ci-6a27d4b, where both
       printed the same figures
     - 2026-12-24
   * - ci-9ec685a
     - ``.ci/run`` in a fresh clone of commit 9ec685a with an empty HOME, after the review's
       changes to comments, the trim-clock generator's form and its tests: exit 0 in 27.1 minutes
       (1628 s), every row value identical to ci-8995cb6, and late_decisions = 2 again in the
       system bench at ss_cold
     - 2026-12-24
   * - ci-8995cb6
     - ``.ci/run`` in a fresh clone of commit 8995cb6 with an empty HOME: ``make test``, which runs
       ``make layout``, ``signoff run signoff/gm1.toml`` and ``signoff run
       signoff/hammer_slice.toml``, every bench at every corner with gm1 extracted, 16 seeds per
       corner in the trim bench
     - 2026-12-24
   * - ci-0f17ae7
     - ``.ci/run`` in a fresh clone of commit 0f17ae7 with an empty HOME: ``make test``, which runs
       ``make layout``, ``signoff run signoff/gm1.toml`` and ``signoff run
       signoff/hammer_slice.toml``, every bench at every corner with gm1 extracted, 16 seeds per
       corner in the trim bench
     - 2026-12-23
   * - ci-ee4c0cf
     - ``.ci/run`` in a fresh clone of commit ee4c0cf with an empty HOME: ``make test``, which runs
       ``signoff run signoff/hammer_slice.toml``, every bench at every corner, 16 seeds per corner
       in the trim bench
     - 2026-12-23
   * - signoff-7239df6
     - ``make test`` at commit 7239df6, where the trim bench still ran without the kit's
       compatibility mode (doc/failures.rst, section 6.3)
     - 2026-12-23
   * - gmin-seed12
     - at commit 7239df6, the two offset decks of the trim bench for seed 12 at tt, run again at
       gmin 1e-12, 1e-15 and 1e-18
     - 2026-12-23
   * - ripple-flp0-seed12
     - at commit 7239df6, the ripple deck of the trim bench for seed 12 at tt, run again with every
       FLP at 0
     - 2026-12-23
   * - static-gain
     - the noise bench at tt and ss_cold, run again as an AC analysis at 500 Hz
     - 2026-12-23
   * - block benches
     - first-cut benches of each leaf cell at the four corners, kept only in scratch folders, not
       in the repository
     - 2026-12-23
   * - redraw-netgen
     - netgen matching of each hand-drawn leaf schematic against the netlist of its first cut, in a
       scratch folder
     - 2026-12-23
   * - trim-tt-seed3, trim-tt-seed7
     - ``make trim CORNER=tt SEED=3`` and ``SEED=7`` on the schematic, with the latch of the first-
       cut review
     - 2026-12-23
   * - search-ss-seed6
     - the search deck of ``make trim CORNER=ss VDD=1.62 TEMP=125 SEED=6``, the trim condition of
       ss_hot, run with and without the resolved trim-clock edges (doc/failures.rst, section 7.6)
     - 2026-12-23
   * - trim-ss_hot-seed6
     - ``make trim CORNER=ss VDD=1.62 TEMP=125 SEED=6`` on the schematic with the lvt cascodes
     - 2026-12-23
   * - headroom-extracted
     - ``signoff sim signoff/hammer_slice.toml headroom`` at the four corners and at ff, 1.62 V,
       125 C, gm1 extracted, for four widths of MPCR
     - 2026-12-23
   * - mc-short-tt
     - ``make mc MC_CORNERS=tt MC_SEEDS="1 2"`` on the schematic, before the bias change of the
       headroom fix
     - 2026-12-23
   * - x2-stab-f8b4cbe
     - the stab deck of ``signoff sim signoff/hammer_slice.toml stab --corner ss_hot`` at commit
       f8b4cbe, run by hand with the kit's cap-low files in place of cap-high (X2: ss, 1.62 V, 125
       C, res high, cap low), gm1 extracted
     - 2026-12-23
   * - x2-diag
     - the deck of x2-stab-f8b4cbe with two pseudo-resistor pairs in series, and with the pseudo-
       resistors replaced by 1e12 ohm
     - 2026-12-23
   * - x2-stab-2pr
     - the X2 stab deck, made as x2-stab-f8b4cbe, at commit a882605 (two pairs)
     - 2026-12-24
   * - w-stab, w-tb-sscold
     - ``signoff sim ... stab`` at tt, ss_hot, ss_cold and ff_cold, and tb at ss_cold, at commit
       a882605, gm1 extracted
     - 2026-12-24
   * - x1-stab-2pr
     - ``signoff sim -j 1 signoff/hammer_slice.toml stab --corner ff_cold --at vdd=1.62 --at
       temp=125`` (X1: ff, 1.62 V, 125 C, res low, cap low) at a882605 and again at 75e63a0, gm1
       extracted
     - 2026-12-24
   * - x1-cm1-op
     - operating points of the X1 stab deck in normal mode and in trim mode with one slice, gm1
       from its schematic, with and without the pull-downs of the disabled slices
     - 2026-12-24
   * - x1-gain-diag
     - the X1 stab deck of x1-stab-2pr, changed one thing at a time in its netlist: 27 C and 85 C,
       reset switches removed, pseudo-resistors of 1e12 ohm, L = 1, three, four, six and eight
       pairs, and four pairs with Cm at MF 18 and 16
     - 2026-12-24
   * - pr4-diag
     - the stab decks of w-stab and x2-stab-2pr with four pseudo-resistor pairs in their netlists
     - 2026-12-24
   * - x1-decision-op
     - ``signoff sim ... decision_op`` at X1, and its deck again with each cell on its own supply
     - 2026-12-24
   * - x1-trim-repeat
     - ``signoff sim -j 2 ... trim`` at X1 at commit d06c3e6, stopped after eight samples
     - 2026-12-24
   * - x1-search-s2
     - the search deck of sample 2 of x1-trim-repeat with the comparator's nodes saved, with the
       repeated trim clock and with the clock written out
     - 2026-12-24
   * - mc-75e63a0, mc-cb3a2ec
     - ``make mc MC_JOBS=4``, stopped: the first after 44 seeds (repeated trim clock), the second
       after 15 tt seeds (four pseudo-resistor pairs)
     - 2026-12-24
   * - f-headroom
     - ``signoff sim -j 1 ... headroom --corner ff_cold`` at commit 24df834 (the corner and X1),
       gm1 extracted
     - 2026-12-24
   * - g-x1-stab, g-x1-tb, g-x1-trim, g-sshot, g-x2-stab, g-x2-tb
     - at commit 452617c, gm1 extracted: at X1 ``signoff sim -j 1`` of stab and tb, and ``signoff
       sim -j 2 ... trim`` (16 seeds); at ss_hot stab and tb; at X2 the stab and tb decks of
       ss_hot, run by hand with the cap-low files
     - 2026-12-24
   * - x1-noise, x1-decision-op-f
     - ``signoff sim -j 1 ... noise`` at X1 at commit a882605 (two pairs, before the slice pull-
       downs) and at cb3a2ec (four pairs, with them); decision_op at X1 at cb3a2ec, whose decision
       path is that of 452617c
     - 2026-12-24
   * - mc-452617c
     - ``make mc MC_JOBS=4`` at commit 452617c, on the schematic: 16 seeds at tt, ss and ff, each
       code found at 27 C and 1.8 V, offsets at nine supply and temperature conditions
     - 2026-12-24
   * - sys-sscold-latch
     - the system deck of ci-8995cb6 at ss_cold, run again with the latch clock, reset, set-reset
       inputs and gate inputs saved
     - 2026-12-24
   * - ci-sshot-s11-latch
     - the search deck of ss_hot seed 11 from ci-8995cb6, run again with OUTP, OUTN, the latch
       clock and both set-reset inputs saved
     - 2026-12-24
