* ============================================================================
* headroom.sp  drain-source headroom of every slice device, normal mode
* ============================================================================
* Bias, cmfb1 and the eight slices as in normal mode, with FLP = 0. O1P and
* O1N are shorted, as the closed loop holds them together at DC.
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

vgp     vgp  vcm  0
vgn     vgn  vcm  0
xdut vdd 0 vgp vgn o1p o1n en en en en en en en en flp flp flp flp flp flp flp flp
+ vbp vbpc vbnc vcmfb1 vcm gm1
vshort  o1p  o1n  0

btemperature temperature 0 v=temper

* ----------------------------------------------------------------------------
* Copies of one slice's devices
* ----------------------------------------------------------------------------
* Extraction renumbers the devices of gm1, so their vdsat cannot be read. Each
* copy below is sized as its device in the slice and is set to that device's
* terminal voltages, one slice at a time, after the first operating point.
* A size change in the slice must be made here too. The slice schematic names
* its tails and drains, so a redraw keeps the names read below.
vcopy_ptail    copy_ptail    0 0
vcopy_pdraina  copy_pdraina  0 0
vcopy_pdrainb  copy_pdrainb  0 0
vcopy_outa     copy_outa     0 0
vcopy_outb     copy_outb     0 0
vcopy_ndraina  copy_ndraina  0 0
vcopy_ndrainb  copy_ndrainb  0 0
vcopy_ntail    copy_ntail    0 0
vcopy_gatea    copy_gatea    0 0
vcopy_gateb    copy_gateb    0 0
vcopy_pcasc    copy_pcasc    0 0
vcopy_ncasc    copy_ncasc    0 0

xcpt   copy_ptail   vbp          vdd          vdd sky130_fd_pr__pfet_01v8     L=4   W=4  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcpia  copy_pdraina copy_gatea   copy_ptail   vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcpib  copy_pdrainb copy_gateb   copy_ptail   vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcpca  copy_outa    copy_pcasc   copy_pdraina vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcpcb  copy_outb    copy_pcasc   copy_pdrainb vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcnca  copy_outa    copy_ncasc   copy_ndraina 0   sky130_fd_pr__nfet_01v8     L=0.5 W=2  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcncb  copy_outb    copy_ncasc   copy_ndrainb 0   sky130_fd_pr__nfet_01v8     L=0.5 W=2  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcnia  copy_ndraina copy_gatea   copy_ntail   0   sky130_fd_pr__nfet_01v8_lvt L=2   W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcnib  copy_ndrainb copy_gateb   copy_ntail   0   sky130_fd_pr__nfet_01v8_lvt L=2   W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcnt   copy_ntail   vcmfb1       0            0   sky130_fd_pr__nfet_01v8     L=1   W=1  nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

.control
op
echo "temperature_c = $&v(temperature)"
echo "temperature $&v(temperature)" > headroom.txt
compose ptail    values $&v(xdut.xs0.ptail) $&v(xdut.xs1.ptail) $&v(xdut.xs2.ptail) $&v(xdut.xs3.ptail) $&v(xdut.xs4.ptail) $&v(xdut.xs5.ptail) $&v(xdut.xs6.ptail) $&v(xdut.xs7.ptail)
compose pdraina  values $&v(xdut.xs0.pdraina) $&v(xdut.xs1.pdraina) $&v(xdut.xs2.pdraina) $&v(xdut.xs3.pdraina) $&v(xdut.xs4.pdraina) $&v(xdut.xs5.pdraina) $&v(xdut.xs6.pdraina) $&v(xdut.xs7.pdraina)
compose pdrainb  values $&v(xdut.xs0.pdrainb) $&v(xdut.xs1.pdrainb) $&v(xdut.xs2.pdrainb) $&v(xdut.xs3.pdrainb) $&v(xdut.xs4.pdrainb) $&v(xdut.xs5.pdrainb) $&v(xdut.xs6.pdrainb) $&v(xdut.xs7.pdrainb)
compose outa     values $&v(xdut.xs0.outa) $&v(xdut.xs1.outa) $&v(xdut.xs2.outa) $&v(xdut.xs3.outa) $&v(xdut.xs4.outa) $&v(xdut.xs5.outa) $&v(xdut.xs6.outa) $&v(xdut.xs7.outa)
compose outb     values $&v(xdut.xs0.outb) $&v(xdut.xs1.outb) $&v(xdut.xs2.outb) $&v(xdut.xs3.outb) $&v(xdut.xs4.outb) $&v(xdut.xs5.outb) $&v(xdut.xs6.outb) $&v(xdut.xs7.outb)
compose ndraina  values $&v(xdut.xs0.ndraina) $&v(xdut.xs1.ndraina) $&v(xdut.xs2.ndraina) $&v(xdut.xs3.ndraina) $&v(xdut.xs4.ndraina) $&v(xdut.xs5.ndraina) $&v(xdut.xs6.ndraina) $&v(xdut.xs7.ndraina)
compose ndrainb  values $&v(xdut.xs0.ndrainb) $&v(xdut.xs1.ndrainb) $&v(xdut.xs2.ndrainb) $&v(xdut.xs3.ndrainb) $&v(xdut.xs4.ndrainb) $&v(xdut.xs5.ndrainb) $&v(xdut.xs6.ndrainb) $&v(xdut.xs7.ndrainb)
compose ntail    values $&v(xdut.xs0.ntail) $&v(xdut.xs1.ntail) $&v(xdut.xs2.ntail) $&v(xdut.xs3.ntail) $&v(xdut.xs4.ntail) $&v(xdut.xs5.ntail) $&v(xdut.xs6.ntail) $&v(xdut.xs7.ntail)
compose gatea    values $&v(xdut.xs0.gatea) $&v(xdut.xs1.gatea) $&v(xdut.xs2.gatea) $&v(xdut.xs3.gatea) $&v(xdut.xs4.gatea) $&v(xdut.xs5.gatea) $&v(xdut.xs6.gatea) $&v(xdut.xs7.gatea)
compose gateb    values $&v(xdut.xs0.gateb) $&v(xdut.xs1.gateb) $&v(xdut.xs2.gateb) $&v(xdut.xs3.gateb) $&v(xdut.xs4.gateb) $&v(xdut.xs5.gateb) $&v(xdut.xs6.gateb) $&v(xdut.xs7.gateb)
compose pcasc    values $&v(xdut.xs0.pcasc) $&v(xdut.xs1.pcasc) $&v(xdut.xs2.pcasc) $&v(xdut.xs3.pcasc) $&v(xdut.xs4.pcasc) $&v(xdut.xs5.pcasc) $&v(xdut.xs6.pcasc) $&v(xdut.xs7.pcasc)
compose ncasc    values $&v(xdut.xs0.ncasc) $&v(xdut.xs1.ncasc) $&v(xdut.xs2.ncasc) $&v(xdut.xs3.ncasc) $&v(xdut.xs4.ncasc) $&v(xdut.xs5.ncasc) $&v(xdut.xs6.ncasc) $&v(xdut.xs7.ncasc)

* one slice at a time
foreach k 0 1 2 3 4 5 6 7
  setplot op1
  let value = ptail[$k]
  alter vcopy_ptail    dc = $&value
  let value = pdraina[$k]
  alter vcopy_pdraina  dc = $&value
  let value = pdrainb[$k]
  alter vcopy_pdrainb  dc = $&value
  let value = outa[$k]
  alter vcopy_outa     dc = $&value
  let value = outb[$k]
  alter vcopy_outb     dc = $&value
  let value = ndraina[$k]
  alter vcopy_ndraina  dc = $&value
  let value = ndrainb[$k]
  alter vcopy_ndrainb  dc = $&value
  let value = ntail[$k]
  alter vcopy_ntail    dc = $&value
  let value = gatea[$k]
  alter vcopy_gatea    dc = $&value
  let value = gateb[$k]
  alter vcopy_gateb    dc = $&value
  let value = pcasc[$k]
  alter vcopy_pcasc    dc = $&value
  let value = ncasc[$k]
  alter vcopy_ncasc    dc = $&value
  op
  echo "$k pmos_tail    $&@m.xcpt.msky130_fd_pr__pfet_01v8[vds] $&@m.xcpt.msky130_fd_pr__pfet_01v8[vdsat]" >> headroom.txt
  echo "$k pmos_input   $&@m.xcpia.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xcpia.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.txt
  echo "$k pmos_input   $&@m.xcpib.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xcpib.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.txt
  echo "$k pmos_cascode $&@m.xcpca.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xcpca.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.txt
  echo "$k pmos_cascode $&@m.xcpcb.msky130_fd_pr__pfet_01v8_lvt[vds] $&@m.xcpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]" >> headroom.txt
  echo "$k nmos_cascode $&@m.xcnca.msky130_fd_pr__nfet_01v8[vds] $&@m.xcnca.msky130_fd_pr__nfet_01v8[vdsat]" >> headroom.txt
  echo "$k nmos_cascode $&@m.xcncb.msky130_fd_pr__nfet_01v8[vds] $&@m.xcncb.msky130_fd_pr__nfet_01v8[vdsat]" >> headroom.txt
  echo "$k nmos_input   $&@m.xcnia.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xcnia.msky130_fd_pr__nfet_01v8_lvt[vdsat]" >> headroom.txt
  echo "$k nmos_input   $&@m.xcnib.msky130_fd_pr__nfet_01v8_lvt[vds] $&@m.xcnib.msky130_fd_pr__nfet_01v8_lvt[vdsat]" >> headroom.txt
  echo "$k nmos_tail    $&@m.xcnt.msky130_fd_pr__nfet_01v8[vds] $&@m.xcnt.msky130_fd_pr__nfet_01v8[vdsat]" >> headroom.txt
end
.endc
.end
