* ============================================================================
* ripple_model.sp  Gm1 and Cm at the corner for the ripple model
* ============================================================================
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------
vsup    vdd   0     {vdd}
ibias   vdd   ibias 1u
ven     en    0     {vdd}
vlow    low   0     0

xbias   vdd 0 ibias vbp vbpc vbnc vbn vbn2 vcm vcmref1 bias

* Start the bias nodes near their solution, as in the gm1 block bench.
.nodeset v(ibias)=0.56 v(vbp)=0.7 v(vbnc)=1.25 v(vbpc)=0.02

* ----------------------------------------------------------------------------
* Gm1, eight slices enabled, outputs shorted
* ----------------------------------------------------------------------------
* cmfb1 keeps the common mode, and the 0 V short carries the differential
* current, half of it from each output.
vgp     vgp   vcm   dc 0 ac 0.5
vgn     vgn   vcm   dc 0 ac -0.5
xgm1    vdd 0 vgp vgn o1p o1n en en en en en en en en low low low low low low low low
+ vbp vbpc vbnc vcmfb1 vcm gm1
xcmfb1  vdd 0 o1p o1n vcmref1 vcmfb1 vbn cmfb1
vshort  o1p   o1n   0

* ----------------------------------------------------------------------------
* Cm, gm2 in normal mode with its outputs held
* ----------------------------------------------------------------------------
* The inputs sit at the first-stage common mode and the outputs are held at
* VDD/2 by sources, so the imaginary part of the differential output current
* is the Miller capacitance, with the input devices' gate-drain share.
vhold   hold  0     {vdd/2}
vi2p    i2p   vcmref1 dc 0 ac 0.5
vi2n    i2n   vcmref1 dc 0 ac -0.5
xgm2    vdd 0 i2p i2n outp outn low low vbn2 vcmfb2 gm2
xcmfb2  vdd 0 outp outn vcm vcmfb2 vbn cmfb2
voutp   outp  hold  0
voutn   outn  hold  0

.control
ac lin 3 40k 60k
wrdata ripple_model_gm1.txt i(vshort)
wrdata ripple_model_cm.txt i(voutn)-i(voutp)
.endc
.end
