* ============================================================================
* offset_rig.spice  amplifier first, then the bench around it
* ============================================================================
* The kit draws mismatch for resistors and MIM capacitors in deck order, so the
* amplifier is instantiated ahead of everything else. Every deck of the trim
* and model benches includes this file, so one seed gives the same devices.

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
xdut vdd 0 inp inn outp outn ibias chop_clk tclk rst_n test done sdo
+ flp0 flp1 flp2 flp3 flp4 flp5 flp6 flp7 hammer_slice

* ----------------------------------------------------------------------------
* Settings of each deck
* ----------------------------------------------------------------------------
*   clk_low, clk_high   chopping clock levels, equal for a static phase
*   tclk_high           trim clock high level, 0 to stop it
*   rst_init            RST_N before release, 0 holds RESET through the operating point
*   test, flpN          0 or 1
.param clk_low=0 clk_high=0 tclk_high=0 rst_init=0 test=0
.param flp0=0 flp1=0 flp2=0 flp3=0 flp4=0 flp5=0 flp6=0 flp7=0

* ----------------------------------------------------------------------------
* Supply, bias and pins
* ----------------------------------------------------------------------------
vsup    vdd      0        {vdd}
ibias   vdd      ibias    1u
vtest   test_src 0        {test*vdd}
rtest   test_src test     1k
vflp0   flp0     0        {flp0*vdd}
vflp1   flp1     0        {flp1*vdd}
vflp2   flp2     0        {flp2*vdd}
vflp3   flp3     0        {flp3*vdd}
vflp4   flp4     0        {flp4*vdd}
vflp5   flp5     0        {flp5*vdd}
vflp6   flp6     0        {flp6*vdd}
vflp7   flp7     0        {flp7*vdd}

* Reset is released on the first chopping edge, at 10 us
vrst    rst_src  0        pulse({rst_init*vdd} {vdd} 10u 2n 2n 1 2)
rrst    rst_src  rst_n    1k

* ----------------------------------------------------------------------------
* Clocks with real edges and source resistance
* ----------------------------------------------------------------------------
vclk    clk_src  0        pulse({clk_low*vdd} {clk_high*vdd} 10u 5n 5n 9.995u 20u)
rclk    clk_src  chop_clk 500
xtclk   tclk_src trim_clock high={tclk_high*vdd}
rtclk   tclk_src tclk     500

* ----------------------------------------------------------------------------
* Bridge at rest, 2 x 350 ohm, and the output load
* ----------------------------------------------------------------------------
vbcm    bcm      0        {vdd/2}
rbp     bcm      inp      350
rbn     bcm      inn      350
cloadp  outp     0        5p
cloadn  outn     0        5p
