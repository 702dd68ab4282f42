* ============================================================================
* gm1_block.sp  transconductance of the eight slices, outputs shorted
* ============================================================================
* The real bias cell and cmfb1 set the operating point. A 0 V source shorts
* O1P to O1N, so the common mode stays with cmfb1 and the source carries the
* differential short-circuit current. Each output sees half of it, so Gm1, the
* current into one held output over v(VGP,VGN), is twice its ratio.
.include ../build/netlist/bias.spice
.include ../build/netlist/cmfb1.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------
vsup    vdd  0    {vdd}
ibias   vdd  ibias 1u
ven     en   0    {vdd}
vflp    flp  0    0

xbias   vdd 0 ibias vbp vbpc vbnc vbn vbn2 vcm vcmref1 bias
xcmfb   vdd 0 o1p o1n vcmref1 vcmfb1 vbn cmfb1

* Start the bias nodes near their solution. At ss_hot the operating point of
* the bias cell fails from zero for some device orders of the extracted gm1,
* and a nodeset only seeds the first iteration.
.nodeset v(ibias)=0.56 v(vbp)=0.7 v(vbnc)=1.25 v(vbpc)=0.02

* ----------------------------------------------------------------------------
* Input, 1 V differential AC around VCM
* ----------------------------------------------------------------------------
vgp     vgp  vcm  dc 0 ac 0.5
vgn     vgn  vcm  dc 0 ac -0.5

xdut vdd 0 vgp vgn o1p o1n en en en en en en en en flp flp flp flp flp flp flp flp
+ vbp vbpc vbnc vcmfb1 vcm gm1
vshort  o1p  o1n  0

.control
ac lin 1 1 1
let gm1_us = 2 * mag(i(vshort)) * 1e6
echo "gm1_us = $&gm1_us"
op
let idd_ua = -i(vsup) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
