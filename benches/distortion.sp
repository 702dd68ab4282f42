* ============================================================================
* distortion.sp  closed loop, 2 mV at fsig through 350 ohm
* ============================================================================
.include ../spice/ccia.spice
.include ../spice/hammer_slice.spice

.param vdd=1.8
.param fsig=500

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------
vsup    vdd  0    {vdd}
ibias   vdd  ibias 1u
vtest   test 0    0
vtclk   tclk 0    0
vflp    flp  0    0

* Reset is held through the operating point and released on the first chopping
* edge, so that no offset charge is left on Cin.
vrst    rst_src 0 pulse(0 {vdd} 9.99u 2n 2n 1 2)
rrst    rst_src rst_n 1k

* ----------------------------------------------------------------------------
* Chopping clock, 50 kHz
* ----------------------------------------------------------------------------
vclk    clk_src 0 pulse(0 {vdd} 0 5n 5n 9.995u 20u)
rclk    clk_src chop_clk 500

* ----------------------------------------------------------------------------
* Bridge, 2 mV differential at fsig through 2 x 350 ohm
* ----------------------------------------------------------------------------
vcm     bcm  0   {vdd/2}
vhalfn  bcm  sn  sin(0 1m {fsig})
vhalfp  sp   bcm sin(0 1m {fsig})
rbp     sp   inp 350
rbn     sn   inn 350

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------
xdut vdd 0 inp inn outp outn ibias chop_clk tclk rst_n test done sdo
+ flp flp flp flp flp flp flp flp hammer_slice
cload_p outp 0 5p
cload_n outn 0 5p

* Gear integration and KLU, as in the testbench.
.option method=gear klu

* ----------------------------------------------------------------------------
* 0.5 ms of settling, then 2 ms: one period at 500 Hz, four at 2 kHz
* ----------------------------------------------------------------------------
* The loop leaves about 0.1 mV of its start from RESET at 0.2 ms, which is
* enough to show as harmonics near -95 dBc, so the window starts later than
* the testbench's.
.control
save v(outp) v(outn) v(sp) v(sn)
tran 1u 2.5m
wrdata distortion.txt v(outp,outn) v(sp,sn)
.endc
.end
