* ============================================================================
* boundary.spice  small boundary for the netlist generator
* ============================================================================

.subckt edge VDD VSS A B Y CLK Q
xmux   A B sel VSS VSS VDD VDD y_int sky130_fd_sc_hd__mux2_1
xcore  VDD VSS y_int Y core
abr_in [CLK A] [clk_l a_l] bridge_in
alogic [clk_l a_l y_int A]
+      [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 q_l] cosim
abr_out [q_l] [Q] bridge_out
.model bridge_in  adc_bridge in_low=0.7 in_high=1.1
.model bridge_out dac_bridge out_low=0 out_high=1.8
.model cosim      d_cosim simulation="$ROOT/build/cosim/trim_cosim.so"
.ends edge
