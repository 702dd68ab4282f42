* ============================================================================
* noise.sp  input-referred noise, choppers static, estimate from .noise
* ============================================================================
* ngspice has no periodic noise analysis, so the chopped amplifier's noise is
* estimated from the unchopped closed loop with the choppers held in phase 1.
.include ../spice/ccia.spice

.param vdd=1.8

vsup    vdd  0    {vdd}
ibias   vdd  ibias 1u
vclk    chop_clk 0 {vdd}
vctl    ctl  0    0
ven     en   0    {vdd}
vflp    flp  0    0

* bridge, 2 x 350 ohm, the signal source is the noise reference
vcm     bcm  0    {vdd/2}
vsig    sp   bcm  dc 0 ac 1
rbp     sp   inp  350
rbn     bcm  inn  350

xdut vdd 0 inp inn outp outn ibias chop_clk ctl ctl ctl
+ en en en en en en en en flp flp flp flp flp flp flp flp ccia
cload_p outp 0 5p
cload_n outn 0 5p

.control
option sparse
* ngspice measures no noise analysis, so each figure is the middle point of a
* three-point linear sweep.
noise v(outp,outn) vsig lin 3 40k 60k
let vn_50k = noise1.inoise_spectrum[1]
echo "vn_50k = $&vn_50k"
noise v(outp,outn) vsig lin 3 0.5k 1.5k
let vn_1k = noise3.inoise_spectrum[1]
echo "vn_1k = $&vn_1k"
.endc
.end
