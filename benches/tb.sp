* ============================================================================
* tb.sp  closed-loop testbench, 1 mV at 500 Hz through 350 ohm
* ============================================================================
.include ../spice/ccia.spice
.include ../spice/hammer_slice.spice

.param vdd=1.8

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
* Bridge, 1 mV differential at 500 Hz through 2 x 350 ohm
* ----------------------------------------------------------------------------
vcm     bcm  0   {vdd/2}
vhalfn  bcm  sn  sin(0 0.5m 500)
vhalfp  sp   bcm sin(0 0.5m 500)
rbp     sp   inp 350
rbn     sn   inn 350

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------
xdut vdd 0 inp inn outp outn ibias chop_clk tclk rst_n test done sdo
+ flp flp flp flp flp flp flp flp hammer_slice
cload_p outp 0 5p
cload_n outn 0 5p

* Trapezoidal integration rings on the 10 pF input plates, whose time constant
* is far below the 1 us step, and reads the chopped gain 5% high at ss_cold.
* Gear integration does not ring. KLU factors the extracted gm1 three times
* faster than the default solver, with the same steps.
.option method=gear klu

* ----------------------------------------------------------------------------
* Half a signal period after 0.2 ms of settling
* ----------------------------------------------------------------------------
.control
save v(outp) v(outn) v(sp) v(sn) i(vsup)
tran 1u 1.2m
meas tran isupply avg i(vsup) from=0.2m to=1.2m
let idd = -isupply
echo "idd = $&idd"
wrdata tb.txt v(outp,outn) v(sp,sn)
.endc
.end
