* ============================================================================
* decision_op.sp  decision path at rest in normal mode
* ============================================================================
.param vdd=1.8 tclk=0

* ----------------------------------------------------------------------------
* Decision path as in the top level, on its own supply
* ----------------------------------------------------------------------------
xbuf_test   test     0 0 vpath vpath test_b  sky130_fd_sc_hd__buf_2
xbuf_clk    tclk     0 0 vpath vpath clk_b   sky130_fd_sc_hd__clkbuf_2
xbuf_rst    rst_n    0 0 vpath vpath rst_b   sky130_fd_sc_hd__buf_1
xgate_clk   clk_b fire test_b    0 0 vpath vpath latch_clk sky130_fd_sc_hd__and3_2
xnand_rst   test_b rst_b         0 0 vpath vpath latch_rst sky130_fd_sc_hd__nand2_1
xlatch      vpath 0 outp outn latch_clk latch_rst decision latch

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
vpath   vpath    0        {vdd}
voutp   outp     0        {vdd/2}
voutn   outn     0        {vdd/2}
vtest   test     0        0
vrst    rst_n    0        {vdd}
vtclk   tclk     0        {tclk*vdd}
vfire   fire     0        0

.control
* Each kit cell input and the latch output, as its distance from the nearer rail
foreach level 0 1
  alterparam tclk=$level
  reset
  op
  let rail = v(vpath)
  let idd = -i(vpath)
  let worst = 0
  foreach net decision latch_clk latch_rst clk_b test_b rst_b
    let off = abs(v($net))
    if abs(rail - v($net)) < off
      let off = abs(rail - v($net))
    end
    if off > worst
      let worst = off
    end
  end
  echo "idd_path_clk$level = $&idd"
  echo "rail_distance_clk$level = $&worst"
  echo "decision_clk$level = $&v(decision)"
end
.endc
.end
