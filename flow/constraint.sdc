# ============================================================================
# constraint.sdc  trim_ctrl on TRIM_CLK inside hammer_slice
# ============================================================================
current_design trim_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period         50000.0
set half_period    [expr {$period / 2}]

create_clock -name clk -period $period -waveform [list 0 $half_period] [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
# The latch drives decision through three stacked PMOS and parallel NMOS,
# which nor3_1 stands in for.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports test]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1    -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor3_1   -pin Y [get_ports decision]

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# Input pin of the kit cell that each output drives, slow Liberty, in pF
set_load 0.0013 [get_ports {en[*]}]
set_load 0.0018 [get_ports {flp[*]}]
set_load 0.0014 [get_ports {trim eq fire done sdo}]
set_load 0.0024 [get_ports {arm reset}]

set_max_transition 0.75 [current_design]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The comparator fires on the rising edge through the clock gate and its
# set-reset stage changes decision a few nanoseconds later. The register
# takes it on the next rising edge. The late bound is the 50 ns after which
# the trim bench counts a decision as late.
set_input_delay -clock clk -min  1.0 [get_ports decision]
set_input_delay -clock clk -max 50.0 [get_ports decision]

# The tester changes TEST and RST_N with the falling edge of TRIM_CLK, half a
# period away from the edges that the search and the comparator run on.
set_input_delay -clock clk -clock_fall 0.0 [get_ports {test rst_n}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Every output settles before the next rising edge. The falling-edge outputs
# must change after the falling edge reaches the kit gates, because fire gates
# the comparator clock and arm releases the latch. eq has a register on each
# edge, so it has a hold bound on each.
set rising_outputs  [get_ports {trim reset done sdo eq}]
set falling_outputs [get_ports {en[*] flp[*] fire arm eq}]

set_output_delay -clock clk -max 0.0 [all_outputs]
set_output_delay -clock clk -min 0.0 -add_delay $rising_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $falling_outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
