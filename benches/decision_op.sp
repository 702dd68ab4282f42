* ============================================================================
* decision_op.sp  decision path at rest, normal mode and after DONE
* ============================================================================
.param vdd=1.8

* ----------------------------------------------------------------------------
* Decision path as in the top level, on its own supply
* ----------------------------------------------------------------------------
xbuf_test   test     0 0 vpath vpath test_b  sky130_fd_sc_hd__buf_2
xbuf_clk    tclk     0 0 vpath vpath clk_b   sky130_fd_sc_hd__clkbuf_2
xbuf_rst    rst_n    0 0 vpath vpath rst_b   sky130_fd_sc_hd__buf_1
xgate_clk   clk_b fire test_b    0 0 vpath vpath latch_clk sky130_fd_sc_hd__and3_2
xnand_rst   test_b rst_b arm     0 0 vpath vpath latch_rst sky130_fd_sc_hd__nand3_1
xlatch      vpath 0 outp outn latch_clk latch_rst decision latch

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
*   0 to 10 us    TEST low, trim clock low
*   10 to 20 us   TEST low, trim clock high
*   25 us         TEST high, then arm and fire as in a search
*   30 to 32 us   one latch clock with OUTP 50 mV over OUTN, which sets Q
*   33 us         fire and OUTP back
*   35 us         arm low, as half a period after DONE, which clears Q
*   35 to 45 us   TEST high after DONE, trim clock low
*   45 to 55 us   TEST high after DONE, trim clock high
vpath   vpath    0        {vdd}
vrst    rst_src  0        {vdd}
rrst    rst_src  rst_n    1k
vtest   test_src 0        pwl(0 0 25u 0 25.005u {vdd})
rtest   test_src test     1k
varm    arm_src  0        pwl(0 0 26u 0 26.004u {vdd} 35u {vdd} 35.004u 0)
rarm    arm_src  arm      500
vfire   fire_src 0        pwl(0 0 27u 0 27.004u {vdd} 33u {vdd} 33.004u 0)
rfire   fire_src fire     500
vtclk   tclk_src 0        pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0
+                             30u 0 30.005u {vdd} 32u {vdd} 32.005u 0 45u 0 45.005u {vdd})
rtclk   tclk_src tclk     500
voutp   outp_src 0        pwl(0 {vdd/2} 27u {vdd/2} 27.1u {vdd/2+0.05} 33u {vdd/2+0.05} 33.1u {vdd/2})
routp   outp_src outp     1k
voutn   outn_src 0        {vdd/2}
routn   outn_src outn     1k

* With the default truncation tolerance one 1.6 ns step took the whole
* regeneration, and the latch went the wrong way for 50 mV. With trapezoidal
* integration at ff_cold the held StrongARM swapped sides in one 0.23 ns step
* as the trim clock began to fall, with its clock still high. Both come from
* the integration, not the circuit, and neither shows with gear and trtol=1.
.option trtol=1 method=gear

.control
* A failed operating point would leave the set-reset stage metastable, so each
* state is read late in its own quiet stretch of a transient, where the reset
* has settled it. The run is resampled onto its 5 ns print step to be indexed.
tran 5n 55u
linearize v(vpath) i(vpath) v(decision) v(latch_clk) v(latch_rst) v(clk_b) v(test_b) v(rst_b)

set states = ( clk0 clk1 done_clk0 done_clk1 )
set starts = ( 6u 16u 40u 50u )
set stops  = ( 9.9u 19.9u 44.9u 54.9u )
let index = 1
foreach state $states
  let first = floor($starts[$&index] / 5n + 0.5)
  let last = floor($stops[$&index] / 5n + 0.5)
  let idd = -mean(i(vpath)[first,last])
  let rail = v(vpath)[last]

  * Each kit cell input and the latch output, as its distance from the nearer rail
  let worst = 0
  foreach net decision latch_clk latch_rst clk_b test_b rst_b
    let level = v($net)[last]
    let off = abs(level)
    if abs(rail - level) < off
      let off = abs(rail - level)
    end
    if off > worst
      let worst = off
    end
  end
  let level = v(decision)[last]
  echo "idd_path_$state = $&idd"
  echo "rail_distance_$state = $&worst"
  echo "decision_$state = $&level"
  let index = index + 1
end

* Q as set by the one comparison, before the reset after DONE clears it
let level = v(decision)[floor(34.9u / 5n + 0.5)]
echo "decision_before_reset = $&level"
.endc
.end
