* ============================================================================
* stab.sp  loop gain of every feedback loop, choppers static
* ============================================================================
.include ../spice/ccia.spice

.param vdd=1.8

* ----------------------------------------------------------------------------
* Probe and mode selection
* ----------------------------------------------------------------------------
* One probe injects at a time, first as a series voltage and then as a shunt
* current (Middlebrook). The sources of the other probes carry no AC and serve
* as ammeters.
.param vdiff=0 idiff=0 vcm1=0 icm1=0 vcm2=0 icm2=0
.param trim=0 eq=0 en1=1 en2=1 en4=1 en8=1 vsig=0

vsup    vdd  0    {vdd}
ibias   vdd  ibias 1u
vclk    chop_clk 0 {vdd}
vtrim   trim 0    {trim*vdd}
veq     eq   0    {eq*vdd}
vrst    rst  0    0
vflp    flp  0    0

* Slice 0 always, slice 1 for two, slices 2 and 3 for four, the rest for eight
ven0    en0  0    {en1*vdd}
ven1    en1  0    {en2*vdd}
ven2    en23 0    {en4*vdd}
ven4    en47 0    {en8*vdd}

* ----------------------------------------------------------------------------
* Bridge, 2 x 350 ohm, at rest but for the static gain
* ----------------------------------------------------------------------------
vcm     bcm  0    {vdd/2}
vsigp   bsp  bcm  dc 0 ac {vsig/2}
vsign   bsn  bcm  dc 0 ac {vsig/2} 180
rbp     bsp  inp  350
rbn     bsn  inn  350

* ----------------------------------------------------------------------------
* Core with the loops opened at their probes
* ----------------------------------------------------------------------------
xcore vdd 0 inp inn outp outn fop fon ibias chop_clk trim eq rst
+ en0 en1 en23 en23 en47 en47 en47 en47 flp flp flp flp flp flp flp flp
+ cm1d cm1l cm2d cm2l ccia_core
cload_p outp 0 5p
cload_n outn 0 5p

* differential loop, gm2 outputs to the feedback chopper
vdpd    outp  dmp   0
vdpv    dlp   dmp   dc 0 ac {vdiff/2}
idp     0     dmp   dc 0 ac {idiff/2}
vdpl    dlp   fop   0
vdnd    outn  dmn   0
vdnv    dln   dmn   dc 0 ac {vdiff/2} 180
idn     0     dmn   dc 0 ac {idiff/2} 180
vdnl    dln   fon   0

* first-stage common-mode loop, cmfb1 to the slice tails
v1d     cm1d  c1m   0
v1v     c1l   c1m   dc 0 ac {vcm1}
i1      0     c1m   dc 0 ac {icm1}
v1l     c1l   cm1l  0

* second-stage common-mode loop, cmfb2 to the gm2 loads
v2d     cm2d  c2m   0
v2v     c2l   c2m   dc 0 ac {vcm2}
i2      0     c2m   dc 0 ac {icm2}
v2l     c2l   cm2l  0

.control
* ----------------------------------------------------------------------------
* Static closed-loop gain, normal mode, eight slices
* ----------------------------------------------------------------------------
alterparam vsig=1
reset
ac lin 3 500 1000
wrdata stab_gain.txt v(outp)-v(outn) v(bsp)-v(bsn)
alterparam vsig=0

* ----------------------------------------------------------------------------
* Normal mode, eight slices
* ----------------------------------------------------------------------------
alterparam vdiff=1
reset
ac dec 20 1 100meg
wrdata stab_diff_v.txt v(dmp)-v(dmn) v(dlp)-v(dln)
alterparam vdiff=0
alterparam idiff=1
reset
ac dec 20 1 100meg
wrdata stab_diff_i.txt (i(vdpd)-i(vdnd))/2 (i(vdpl)-i(vdnl))/2
alterparam idiff=0

alterparam vcm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_v.txt v(c1m) v(c1l)
alterparam vcm1=0
alterparam icm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_i.txt i(v1d) i(v1l)
alterparam icm1=0

alterparam vcm2=1
reset
ac dec 20 1 100meg
wrdata stab_cm2_v.txt v(c2m) v(c2l)
alterparam vcm2=0
alterparam icm2=1
reset
ac dec 20 1 100meg
wrdata stab_cm2_i.txt i(v2d) i(v2l)
alterparam icm2=0

* ----------------------------------------------------------------------------
* Trim mode, Cm out and EQ closed, one, two and four slices
* ----------------------------------------------------------------------------
alterparam trim=1
alterparam eq=1
alterparam en8=0
alterparam en4=0
alterparam en2=0
alterparam vcm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_trim1_v.txt v(c1m) v(c1l)
alterparam vcm1=0
alterparam icm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_trim1_i.txt i(v1d) i(v1l)
alterparam icm1=0

alterparam vcm2=1
reset
ac dec 20 1 100meg
wrdata stab_cm2_trim_v.txt v(c2m) v(c2l)
alterparam vcm2=0
alterparam icm2=1
reset
ac dec 20 1 100meg
wrdata stab_cm2_trim_i.txt i(v2d) i(v2l)
alterparam icm2=0

alterparam en2=1
alterparam vcm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_trim2_v.txt v(c1m) v(c1l)
alterparam vcm1=0
alterparam icm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_trim2_i.txt i(v1d) i(v1l)
alterparam icm1=0

alterparam en4=1
alterparam vcm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_trim4_v.txt v(c1m) v(c1l)
alterparam vcm1=0
alterparam icm1=1
reset
ac dec 20 1 100meg
wrdata stab_cm1_trim4_i.txt i(v1d) i(v1l)
.endc
.end
