* ============================================================================
* hammer_slice.spice  amplifier core with trim logic and boundary cells
* ============================================================================

.subckt hammer_slice VDD VSS INP INN OUTP OUTN IBIAS CHOP_CLK TRIM_CLK RST_N
+ TEST DONE SDO FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
xcore VDD VSS INP INN OUTP OUTN IBIAS CHOP_CLK trim eq reset
+ ens0 ens1 ens2 ens3 ens4 ens5 ens6 ens7
+ flps0 flps1 flps2 flps3 flps4 flps5 flps6 flps7 ccia

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xbuf_test   TEST     VSS VSS VDD VDD test_b  sky130_fd_sc_hd__buf_2
xbuf_clk    TRIM_CLK VSS VSS VDD VDD clk_b   sky130_fd_sc_hd__clkbuf_2
xbuf_rst    RST_N    VSS VSS VDD VDD rst_b   sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Decision path
* ----------------------------------------------------------------------------
* trim_ctrl raises fire on the falling edge inside each integration cycle and
* drops it on the next, so the latch clock is the high half-period that starts
* on the rising edge closing the integration. EQ and a new slice pattern reach
* the core only on the falling edge that ends it, so the comparator holds its
* decision with the compared inputs in place. The set-reset stage keeps the
* result until the next comparison, through the edge on which trim_ctrl takes
* it. TEST gates the clock at transistor level, so normal mode does not rest
* on the logic. The latch output is held low whenever no search runs: TEST or
* RST_N low, or arm low. arm follows trim on the falling edge, so the reset
* after the search lands half a period after the rising edge on which
* trim_ctrl takes the last decision.
xgate_clk   clk_b fire test_b    VSS VSS VDD VDD latch_clk sky130_fd_sc_hd__and3_2
xnand_rst   test_b rst_b arm     VSS VSS VDD VDD latch_rst sky130_fd_sc_hd__nand3_1
xlatch      VDD VSS OUTP OUTN latch_clk latch_rst decision latch

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------
abr_in  [clk_b rst_b test_b decision] [clk_l rst_l test_l decision_l] trim_adc
alogic  [clk_l rst_l test_l decision_l]
+       [en7_l en6_l en5_l en4_l en3_l en2_l en1_l en0_l
+        flp7_l flp6_l flp5_l flp4_l flp3_l flp2_l flp1_l flp0_l
+        trim_l eq_l fire_l arm_l reset_l done_l sdo_l] trim_cosim
abr_out [en7_l en6_l en5_l en4_l en3_l en2_l en1_l en0_l
+        flp7_l flp6_l flp5_l flp4_l flp3_l flp2_l flp1_l flp0_l
+        trim_l eq_l fire_l arm_l reset_l done_l sdo_l]
+       [en7_t en6_t en5_t en4_t en3_t en2_t en1_t en0_t
+        flp7_t flp6_t flp5_t flp4_t flp3_t flp2_t flp1_t flp0_t
+        trim_t eq_t fire arm reset_t done_t sdo_t] trim_dac

.model trim_adc      adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+                    rise_delay=1n fall_delay=1n
.model trim_dac      dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                    t_rise=4n t_fall=4n
.model trim_cosim    d_cosim simulation="$ROOT/build/cosim/trim_cosim.so"

* ----------------------------------------------------------------------------
* Slice multiplexers
* ----------------------------------------------------------------------------
* TEST low passes the FLP pins and enables every slice without the logic.
xmux_flp0   FLP0 flp0_t test_b VSS VSS VDD VDD flps0 sky130_fd_sc_hd__mux2_1
xmux_flp1   FLP1 flp1_t test_b VSS VSS VDD VDD flps1 sky130_fd_sc_hd__mux2_1
xmux_flp2   FLP2 flp2_t test_b VSS VSS VDD VDD flps2 sky130_fd_sc_hd__mux2_1
xmux_flp3   FLP3 flp3_t test_b VSS VSS VDD VDD flps3 sky130_fd_sc_hd__mux2_1
xmux_flp4   FLP4 flp4_t test_b VSS VSS VDD VDD flps4 sky130_fd_sc_hd__mux2_1
xmux_flp5   FLP5 flp5_t test_b VSS VSS VDD VDD flps5 sky130_fd_sc_hd__mux2_1
xmux_flp6   FLP6 flp6_t test_b VSS VSS VDD VDD flps6 sky130_fd_sc_hd__mux2_1
xmux_flp7   FLP7 flp7_t test_b VSS VSS VDD VDD flps7 sky130_fd_sc_hd__mux2_1

xmux_en0    en0_t test_b VSS VSS VDD VDD ens0 sky130_fd_sc_hd__nand2b_1
xmux_en1    en1_t test_b VSS VSS VDD VDD ens1 sky130_fd_sc_hd__nand2b_1
xmux_en2    en2_t test_b VSS VSS VDD VDD ens2 sky130_fd_sc_hd__nand2b_1
xmux_en3    en3_t test_b VSS VSS VDD VDD ens3 sky130_fd_sc_hd__nand2b_1
xmux_en4    en4_t test_b VSS VSS VDD VDD ens4 sky130_fd_sc_hd__nand2b_1
xmux_en5    en5_t test_b VSS VSS VDD VDD ens5 sky130_fd_sc_hd__nand2b_1
xmux_en6    en6_t test_b VSS VSS VDD VDD ens6 sky130_fd_sc_hd__nand2b_1
xmux_en7    en7_t test_b VSS VSS VDD VDD ens7 sky130_fd_sc_hd__nand2b_1

* ----------------------------------------------------------------------------
* Mode gating
* ----------------------------------------------------------------------------
xgate_trim  test_b trim_t        VSS VSS VDD VDD trim  sky130_fd_sc_hd__and2_2
xgate_eq    test_b eq_t          VSS VSS VDD VDD eq    sky130_fd_sc_hd__and2_2
xgate_reset test_b reset_t rst_b VSS VSS VDD VDD reset sky130_fd_sc_hd__a21bo_2

* ----------------------------------------------------------------------------
* Test port drivers
* ----------------------------------------------------------------------------
xdrv_done   test_b done_t        VSS VSS VDD VDD DONE  sky130_fd_sc_hd__and2_2
xdrv_sdo    test_b sdo_t         VSS VSS VDD VDD SDO   sky130_fd_sc_hd__and2_2

.ends hammer_slice
