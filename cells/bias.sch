v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
bias.sch  bias currents, cascode gates and mid-supply
================================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -440 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -440 -490 0 1 {name=p2 lab=VSS}

N -400 -300 300 -300 {lab=VDD}
C {lab_pin.sym} -400 -300 0 0 {name=l1 lab=VDD}
N 300 -300 650 -300 {lab=VDD}
N 650 -300 850 -300 {lab=VDD}
N 850 -300 1100 -300 {lab=VDD}
N 1100 -300 1600 -300 {lab=VDD}
N 1600 -300 1900 -300 {lab=VDD}
N -400 300 0 300 {lab=VSS}
C {lab_pin.sym} -400 300 0 0 {name=l2 lab=VSS}
N 0 300 300 300 {lab=VSS}
N 300 300 650 300 {lab=VSS}
N 650 300 1100 300 {lab=VSS}
N 1100 300 1320 300 {lab=VSS}
N 1320 300 1600 300 {lab=VSS}
N 1600 300 1900 300 {lab=VSS}

T {Input mirror} -400 -160 0 0 0.3 0.3 {}
T {isolates VBN from VBN2} -400 -110 0 0 0.2 0.2 {}
T {IBIAS diode, eight units} 20 240 0 0 0.2 0.2 {}
C {iopin.sym} -400 100 0 1 {name=p3 lab=IBIAS}
N -400 100 -300 100 {lab=IBIAS}
N -300 100 -120 100 {lab=IBIAS}
N -120 100 0 100 {lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=MN0 W=1 L=4 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=MN1 W=1 L=4 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=MP1 W=4 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -300 40 2 0 {name=RBN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -120 40 2 0 {name=RBN2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 630 200 0 0 {name=MN2 W=1 L=4 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 60 0 0 {name=MNF W=5 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 630 -200 0 0 {name=MP2 W=4 L=8 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 630 0 0 0 {name=MNCR W=0.55 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MP3 W=4 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -60 0 0 {name=MPF W=10 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -20 0 0 {name=MPCR W=2.2 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=MN3 W=1 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -100 0 0 {name=MV1 W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 100 0 0 {name=MV2 W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -100 0 0 {name=MR1 W=0.42 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 100 0 0 {name=MR2 W=0.7 L=20 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -300 70 -300 100 {lab=IBIAS}
N -300 10 -300 -20 {lab=VBN}
N -300 -20 -230 -20 {lab=VBN}
C {opin.sym} -230 -20 0 0 {name=p7 lab=VBN}
N -280 40 -260 40 {lab=VSS}
C {lab_pin.sym} -260 40 0 1 {name=l3 lab=VSS}
N -120 70 -120 100 {lab=IBIAS}
N -120 10 -120 -20 {lab=VBN2}
N -120 -20 -50 -20 {lab=VBN2}
C {opin.sym} -50 -20 0 0 {name=p8 lab=VBN2}
N -100 40 -80 40 {lab=VSS}
C {lab_pin.sym} -80 40 0 1 {name=l4 lab=VSS}
N 0 100 0 150 {lab=IBIAS}
N 0 150 0 170 {lab=IBIAS}
N -40 200 -40 150 {lab=IBIAS}
N -40 150 0 150 {lab=IBIAS}
N 0 230 0 300 {lab=VSS}
N 0 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l5 lab=VSS}

T {one finger of a slice tail} 320 -270 0 0 0.2 0.2 {}
N 300 -230 300 -300 {lab=VDD}
N 300 -170 300 -150 {lab=VBP}
N 300 -150 300 0 {lab=VBP}
N 300 0 300 170 {lab=VBP}
N 260 -200 240 -200 {lab=VBP}
N 240 -200 240 -150 {lab=VBP}
N 240 -150 300 -150 {lab=VBP}
N 300 0 380 0 {lab=VBP}
C {opin.sym} 380 0 0 0 {name=p4 lab=VBP}
N 300 230 300 300 {lab=VSS}
N 260 200 240 200 {lab=IBIAS}
C {lab_pin.sym} 240 200 0 0 {name=l6 lab=IBIAS}
N 300 -200 400 -200 {lab=VDD}
C {lab_pin.sym} 400 -200 0 1 {name=l7 lab=VDD}
N 300 200 400 200 {lab=VSS}
C {lab_pin.sym} 400 200 0 1 {name=l8 lab=VSS}

T {NMOS cascode bias} 560 -400 0 0 0.3 0.3 {}
T {about half a finger} 670 -270 0 0 0.2 0.2 {}
T {splits NMOS input and cascode vds hot} 670 -60 0 0 0.2 0.2 {}
T {slice input at half density} 870 -20 0 0 0.2 0.2 {}
N 650 -230 650 -300 {lab=VDD}
N 610 -200 590 -200 {lab=VBP}
C {lab_pin.sym} 590 -200 0 0 {name=l9 lab=VBP}
N 650 -200 750 -200 {lab=VDD}
C {lab_pin.sym} 750 -200 0 1 {name=l10 lab=VDD}
N 650 -170 650 -100 {lab=VBNC}
N 650 -100 650 -60 {lab=VBNC}
N 650 -60 650 -30 {lab=VBNC}
N 610 0 590 0 {lab=VBNC}
N 590 0 590 -60 {lab=VBNC}
N 590 -60 650 -60 {lab=VBNC}
N 650 -100 480 -100 {lab=VBNC}
C {opin.sym} 480 -100 0 1 {name=p6 lab=VBNC}
N 650 0 750 0 {lab=VSS}
C {lab_pin.sym} 750 0 0 1 {name=l11 lab=VSS}
N 650 30 650 100 {lab=nrep}
N 650 100 650 170 {lab=nrep}
N 650 100 850 100 {lab=nrep}
N 850 100 850 90 {lab=nrep}
N 850 30 850 -300 {lab=VDD}
N 810 60 790 60 {lab=VCM}
C {lab_pin.sym} 790 60 0 0 {name=l12 lab=VCM}
N 850 60 950 60 {lab=VSS}
C {lab_pin.sym} 950 60 0 1 {name=l13 lab=VSS}
N 650 230 650 300 {lab=VSS}
N 610 200 590 200 {lab=IBIAS}
C {lab_pin.sym} 590 200 0 0 {name=l14 lab=IBIAS}
N 650 200 750 200 {lab=VSS}
C {lab_pin.sym} 750 200 0 1 {name=l15 lab=VSS}

T {PMOS cascode bias} 1040 -400 0 0 0.3 0.3 {}
T {lvt as the cascode, tracks it over temperature,
W 2.2 splits PMOS input and cascode vds
at ff, 1.62 V, 125 C on the extracted gm1} 1120 40 0 0 0.2 0.2 {}
T {slice input at half density} 1340 -10 0 0 0.2 0.2 {}
N 1100 -230 1100 -300 {lab=VDD}
N 1060 -200 1040 -200 {lab=VBP}
C {lab_pin.sym} 1040 -200 0 0 {name=l16 lab=VBP}
N 1100 -200 1200 -200 {lab=VDD}
C {lab_pin.sym} 1200 -200 0 1 {name=l17 lab=VDD}
N 1100 -170 1100 -100 {lab=prep}
N 1100 -100 1100 -50 {lab=prep}
N 1100 -100 1320 -100 {lab=prep}
N 1320 -100 1320 -90 {lab=prep}
N 1280 -60 1260 -60 {lab=VCM}
C {lab_pin.sym} 1260 -60 0 0 {name=l18 lab=VCM}
N 1320 -60 1420 -60 {lab=VDD}
C {lab_pin.sym} 1420 -60 0 1 {name=l19 lab=VDD}
N 1320 -30 1320 300 {lab=VSS}
N 1100 -20 1200 -20 {lab=VDD}
C {lab_pin.sym} 1200 -20 0 1 {name=l20 lab=VDD}
N 1100 10 1100 30 {lab=VBPC}
N 1060 -20 1040 -20 {lab=VBPC}
N 1040 -20 1040 30 {lab=VBPC}
N 1040 30 1100 30 {lab=VBPC}
N 1100 30 1100 100 {lab=VBPC}
N 1100 100 1100 170 {lab=VBPC}
N 1100 100 1020 100 {lab=VBPC}
C {opin.sym} 1020 100 0 1 {name=p5 lab=VBPC}
N 1100 230 1100 300 {lab=VSS}
N 1060 200 1040 200 {lab=IBIAS}
C {lab_pin.sym} 1040 200 0 0 {name=l21 lab=IBIAS}
N 1100 200 1200 200 {lab=VSS}
C {lab_pin.sym} 1200 200 0 1 {name=l22 lab=VSS}

T {Mid-supply references} 1540 -400 0 0 0.3 0.3 {}
T {VCM at VDD/2 by symmetry. MR2 wider,
so VCMREF1 sits below VCM and the
PMOS half of a slice gets more room} 1540 -360 0 0 0.2 0.2 {}
N 1600 -130 1600 -300 {lab=VDD}
N 1600 -100 1700 -100 {lab=VDD}
C {lab_pin.sym} 1700 -100 0 1 {name=l23 lab=VDD}
N 1600 -70 1600 -40 {lab=VCM}
N 1600 -40 1600 0 {lab=VCM}
N 1600 0 1600 70 {lab=VCM}
N 1560 -100 1540 -100 {lab=VCM}
N 1540 -100 1540 -40 {lab=VCM}
N 1540 -40 1600 -40 {lab=VCM}
N 1600 0 1720 0 {lab=VCM}
C {opin.sym} 1720 0 0 0 {name=p9 lab=VCM}
N 1600 100 1700 100 {lab=VCM}
C {lab_pin.sym} 1700 100 0 1 {name=l24 lab=VCM}
N 1560 100 1540 100 {lab=VSS}
N 1540 100 1540 160 {lab=VSS}
N 1540 160 1600 160 {lab=VSS}
N 1600 130 1600 160 {lab=VSS}
N 1600 160 1600 300 {lab=VSS}

N 1900 -130 1900 -300 {lab=VDD}
N 1900 -100 2000 -100 {lab=VDD}
C {lab_pin.sym} 2000 -100 0 1 {name=l25 lab=VDD}
N 1900 -70 1900 -40 {lab=VCMREF1}
N 1900 -40 1900 0 {lab=VCMREF1}
N 1900 0 1900 70 {lab=VCMREF1}
N 1860 -100 1840 -100 {lab=VCMREF1}
N 1840 -100 1840 -40 {lab=VCMREF1}
N 1840 -40 1900 -40 {lab=VCMREF1}
N 1900 0 2020 0 {lab=VCMREF1}
C {opin.sym} 2020 0 0 0 {name=p10 lab=VCMREF1}
N 1900 100 2000 100 {lab=VCMREF1}
C {lab_pin.sym} 2000 100 0 1 {name=l26 lab=VCMREF1}
N 1860 100 1840 100 {lab=VSS}
N 1840 100 1840 160 {lab=VSS}
N 1840 160 1900 160 {lab=VSS}
N 1900 130 1900 160 {lab=VSS}
N 1900 160 1900 300 {lab=VSS}
