* ============================================================================
* system.sp  power-up, trim through the logic, readout, closed loop
* ============================================================================
.include ../spice/ccia.spice
.include ../spice/hammer_slice.spice
.include trim_clock.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
*   0 to 20 us       supply ramp
*   40 us            RST_N released on a chopping edge
*   220 us           start-up figures, normal mode with FLP = 0
*   300 us           TEST asserted, the trim runs through 30 trim-clock cycles
*   1.775 ms         DONE, the code is read out on SDO
*   1.8 ms           latch held in reset, half a trim-clock period after DONE
*   1.78 ms          chopping clock restarts
*   1.9 ms           bridge signal starts, closed loop with the found code
*   2.275 ms         trim clock stops, after its 45 cycles
*   2.1 to 3.1 ms    gain and ripple, half a signal period
vsup    vdd      0        pwl(0 0 20u {vdd})
ibias   vdd      ibias    1u
vrst    rst_src  0        pwl(0 0 40u 0 40.002u {vdd})
rrst    rst_src  rst_n    1k
vtest   test_src 0        pwl(0 0 300u 0 300.002u {vdd})
rtest   test_src test     1k
vflp    flp      0        0

* ----------------------------------------------------------------------------
* Clocks, 50 kHz chopping and 20 kHz trim
* ----------------------------------------------------------------------------
* clkgen halts the choppers in trim mode, so the chopping clock stops from just
* before TEST until DONE, where nothing samples it.
vclk    clk_src  clk_run  pulse(0 {vdd} 20u 5n 5n 9.995u 20u 14)
vclk2   clk_run  0        pulse(0 {vdd} 1.78m 5n 5n 9.995u 20u)
rclk    clk_src  chop_clk 500
xtclk   tclk_src trim_clock high={vdd}
rtclk   tclk_src tclk     500

* ----------------------------------------------------------------------------
* Bridge, 1 mV differential at 500 Hz from 1.9 ms, through 2 x 350 ohm
* ----------------------------------------------------------------------------
vcm     bcm      0        {vdd/2}
vhalfn  bcm      sn       sin(0 0.5m 500 1.9m)
vhalfp  sp       bcm      sin(0 0.5m 500 1.9m)
rbp     sp       inp      350
rbn     sn       inn      350

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------
xdut vdd 0 inp inn outp outn ibias chop_clk tclk rst_n test done sdo
+ flp flp flp flp flp flp flp flp hammer_slice
cload_p outp 0 5p
cload_n outn 0 5p

* Trapezoidal integration rings on the 10 pF input plates and reads the
* chopped gain high, as in the testbench.
.option method=gear klu

.control
* With the loose truncation tolerance of the other benches, single time steps
* of a nanosecond crossed whole gate transitions of the decision path. From
* TEST to 1.9 ms every trim-clock edge is taken at the tight tolerance until
* the path has settled 1 us later, and all else at the sign-off setting.
set xtrtol=7
let edge = 300u
while edge < 1.9m
  stop when time = $&edge
  let settled = edge + 1u
  stop when time = $&settled
  let edge = edge + 25u
end

save v(outp) v(outn) v(sp) v(sn) v(done) v(sdo) v(tclk) v(vdd)
save v(xdut.xcore.xcore.o1p) v(xdut.xcore.xcore.o1n) v(xdut.eq) v(xdut.decision) v(xdut.latch_rst)
tran 1u 3.1m
let edge = 300u
while edge < 1.9m
  set xtrtol=1
  resume
  set xtrtol=7
  resume
  let edge = edge + 25u
end

wrdata system.txt v(outp)-v(outn) (v(outp)+v(outn))/2 v(sp)-v(sn) v(done) v(sdo) v(tclk) v(vdd) v(xdut.xcore.xcore.o1p)-v(xdut.xcore.xcore.o1n) v(xdut.eq) v(xdut.decision) v(xdut.latch_rst)
.endc
.end
