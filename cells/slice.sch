v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
slice.sch  one inverter-based transconductor slice
================================================================} -800 -620 0 0 0.3 0.3 {}
C {iopin.sym} -840 -620 0 1 {name=p1 lab=VDD}
C {iopin.sym} -840 -590 0 1 {name=p2 lab=VSS}
C {ipin.sym} -840 -540 0 0 {name=p13 lab=VCM}

T {Tails} 40 -460 0 0 0.3 0.3 {}
T {1 uA, four units of MP1 in bias} 40 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1220 0 0 {name=MPENB W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 1340 0 0 {name=MNENB W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 1220 0 0 {name=MPFLB W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 1340 0 0 {name=MNFLB W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -60 2 1 {name=MSA0 W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 60 0 0 {name=MSA1 W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -60 2 0 {name=MSB0 W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 60 0 1 {name=MSB1 W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -330 0 0 {name=MPT W=4 L=4 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 330 0 0 {name=MNT W=1 L=1 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -200 0 0 {name=MPIA W=20 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -100 0 1 {name=MPCA W=4 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 100 0 1 {name=MNCA W=2 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 200 0 0 {name=MNIA W=10 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -200 0 1 {name=MPIB W=20 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -100 0 0 {name=MPCB W=4 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=MNCB W=2 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 200 0 1 {name=MNIB W=10 L=2 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 600 0 0 {name=MNEP W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -420 600 2 1 {name=MPEP W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 850 0 0 {name=MNEN W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -420 850 2 1 {name=MPEN W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -220 700 2 1 {name=MPOFF W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 950 0 0 {name=MNOFF W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNOA0 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 2 1 {name=MPOA0 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MNOA1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 2 1 {name=MPOA1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1140 0 0 {name=MNOB0 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1140 2 1 {name=MPOB0 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNOB1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 2 1 {name=MPOB1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 0 -360 0 -400 {lab=VDD}
C {lab_pin.sym} 0 -400 0 0 {name=l1 lab=VDD}
N 0 -330 100 -330 {lab=VDD}
C {lab_pin.sym} 100 -330 0 1 {name=l2 lab=VDD}
C {ipin.sym} -520 -330 0 0 {name=p9 lab=VBP}
N -520 -330 -40 -330 {lab=VBP}
N 0 -300 0 -270 {lab=ptail}
N -200 -270 0 -270 {lab=ptail}
N 0 -270 200 -270 {lab=ptail}
C {lab_pin.sym} 200 -270 0 1 {name=l81 lab=ptail}
T {1 uA, eight units, short for a fast CM loop} 40 375 0 0 0.2 0.2 {}
N 0 360 0 400 {lab=VSS}
C {lab_pin.sym} 0 400 0 0 {name=l3 lab=VSS}
N 0 330 100 330 {lab=VSS}
C {lab_pin.sym} 100 330 0 1 {name=l4 lab=VSS}
C {ipin.sym} -520 330 0 0 {name=p12 lab=VCMFB1}
N -520 330 -40 330 {lab=VCMFB1}
N 0 300 0 270 {lab=ntail}
N -200 270 0 270 {lab=ntail}
N 0 270 200 270 {lab=ntail}
C {lab_pin.sym} 200 270 0 1 {name=l82 lab=ntail}

T {Inverter A} -380 -460 0 0 0.3 0.3 {}
T {weak inversion, gm/Id 18} -400 -250 0 0 0.2 0.2 {}
T {weak inversion, gm/Id 24} -400 225 0 0 0.2 0.2 {}
T {lvt, keeps VBPC clear of VSS} -400 -140 0 0 0.2 0.2 {}
N -200 -230 -200 -270 {lab=ptail}
N -200 -170 -200 -150 {lab=pdrainA}
N -200 -150 -200 -130 {lab=pdrainA}
N -200 -150 -140 -150 {lab=pdrainA}
C {lab_pin.sym} -140 -150 0 1 {name=l71 lab=pdrainA}
N -200 -70 -200 0 {lab=outA}
N -200 0 -200 70 {lab=outA}
N -200 130 -200 150 {lab=ndrainA}
N -200 150 -200 170 {lab=ndrainA}
N -200 150 -140 150 {lab=ndrainA}
C {lab_pin.sym} -140 150 0 1 {name=l83 lab=ndrainA}
N -200 230 -200 270 {lab=ntail}
N -200 0 -120 0 {lab=outA}
C {lab_pin.sym} -120 0 0 1 {name=l5 lab=outA}
N -200 -200 -100 -200 {lab=VDD}
C {lab_pin.sym} -100 -200 0 1 {name=l6 lab=VDD}
N -200 -100 -300 -100 {lab=VDD}
C {lab_pin.sym} -300 -100 0 0 {name=l7 lab=VDD}
N -200 100 -300 100 {lab=VSS}
C {lab_pin.sym} -300 100 0 0 {name=l8 lab=VSS}
N -200 200 -100 200 {lab=VSS}
C {lab_pin.sym} -100 200 0 1 {name=l9 lab=VSS}
N -240 -200 -420 -200 {lab=gateA}
N -420 -200 -420 0 {lab=gateA}
N -420 0 -420 200 {lab=gateA}
N -420 200 -240 200 {lab=gateA}

T {Inverter B} 260 -460 0 0 0.3 0.3 {}
N 200 -230 200 -270 {lab=ptail}
N 200 -170 200 -150 {lab=pdrainB}
N 200 -150 200 -130 {lab=pdrainB}
N 200 -150 140 -150 {lab=pdrainB}
C {lab_pin.sym} 140 -150 0 0 {name=l72 lab=pdrainB}
N 200 -70 200 0 {lab=outB}
N 200 0 200 70 {lab=outB}
N 200 130 200 150 {lab=ndrainB}
N 200 150 200 170 {lab=ndrainB}
N 200 150 140 150 {lab=ndrainB}
C {lab_pin.sym} 140 150 0 0 {name=l84 lab=ndrainB}
N 200 230 200 270 {lab=ntail}
N 200 0 120 0 {lab=outB}
C {lab_pin.sym} 120 0 0 0 {name=l10 lab=outB}
N 200 -200 100 -200 {lab=VDD}
C {lab_pin.sym} 100 -200 0 0 {name=l11 lab=VDD}
N 200 -100 300 -100 {lab=VDD}
C {lab_pin.sym} 300 -100 0 1 {name=l12 lab=VDD}
N 200 100 300 100 {lab=VSS}
C {lab_pin.sym} 300 100 0 1 {name=l13 lab=VSS}
N 200 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 0 {name=l14 lab=VSS}
N 240 -200 420 -200 {lab=gateB}
N 420 -200 420 0 {lab=gateB}
N 420 0 420 200 {lab=gateB}
N 420 200 240 200 {lab=gateB}

N -160 -100 0 -100 {lab=pcasc}
N 0 -100 160 -100 {lab=pcasc}
C {lab_pin.sym} 0 -100 0 0 {name=l15 lab=pcasc}
N -160 100 0 100 {lab=ncasc}
N 0 100 160 100 {lab=ncasc}
C {lab_pin.sym} 0 100 0 0 {name=l16 lab=ncasc}

T {Input flip} -800 -250 0 0 0.3 0.3 {}
T {well at VCM,
junctions at zero bias} -800 -210 0 0 0.2 0.2 {}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=VGP}
N -800 -120 -600 -120 {lab=VGP}
C {ipin.sym} -800 120 0 0 {name=p4 lab=VGN}
N -800 120 -600 120 {lab=VGN}
N -600 -120 -600 -90 {lab=VGP}
N -600 120 -600 90 {lab=VGN}
N -600 -30 -600 0 {lab=gateA}
N -600 0 -600 30 {lab=gateA}
N -600 0 -480 0 {lab=gateA}
N -480 0 -420 0 {lab=gateA}
C {lab_pin.sym} -480 0 0 0 {name=l17 lab=gateA}
N -640 -60 -660 -60 {lab=FLP}
C {lab_pin.sym} -660 -60 0 0 {name=l18 lab=FLP}
N -640 60 -660 60 {lab=FLPB}
C {lab_pin.sym} -660 60 0 0 {name=l19 lab=FLPB}
N -600 -60 -500 -60 {lab=VCM}
C {lab_pin.sym} -500 -60 0 1 {name=l20 lab=VCM}
N -600 60 -500 60 {lab=VCM}
C {lab_pin.sym} -500 60 0 1 {name=l21 lab=VCM}

N 600 -90 600 -120 {lab=VGN}
N 600 -120 760 -120 {lab=VGN}
C {lab_pin.sym} 760 -120 0 1 {name=l22 lab=VGN}
N 600 90 600 120 {lab=VGP}
N 600 120 760 120 {lab=VGP}
C {lab_pin.sym} 760 120 0 1 {name=l23 lab=VGP}
N 600 -30 600 0 {lab=gateB}
N 600 0 600 30 {lab=gateB}
N 420 0 480 0 {lab=gateB}
N 480 0 600 0 {lab=gateB}
C {lab_pin.sym} 480 0 0 1 {name=l24 lab=gateB}
N 640 -60 660 -60 {lab=FLP}
C {lab_pin.sym} 660 -60 0 1 {name=l25 lab=FLP}
N 640 60 660 60 {lab=FLPB}
C {lab_pin.sym} 660 60 0 1 {name=l26 lab=FLPB}
N 600 -60 500 -60 {lab=VCM}
C {lab_pin.sym} 500 -60 0 0 {name=l27 lab=VCM}
N 600 60 500 60 {lab=VCM}
C {lab_pin.sym} 500 60 0 0 {name=l28 lab=VCM}

T {Cascode enable} -800 470 0 0 0.3 0.3 {}
T {cascodes off when disabled} -160 740 0 0 0.2 0.2 {}
C {ipin.sym} -800 550 0 0 {name=p10 lab=VBPC}
N -800 550 -700 550 {lab=VBPC}
N -700 550 -400 550 {lab=VBPC}
N -700 570 -700 550 {lab=VBPC}
N -400 570 -400 550 {lab=VBPC}
N -700 630 -700 650 {lab=pcasc}
N -700 650 -400 650 {lab=pcasc}
N -400 630 -400 650 {lab=pcasc}
N -400 650 -200 650 {lab=pcasc}
N -200 650 -100 650 {lab=pcasc}
C {lab_pin.sym} -100 650 0 1 {name=l29 lab=pcasc}
N -740 600 -760 600 {lab=EN}
C {lab_pin.sym} -760 600 0 0 {name=l30 lab=EN}
N -700 600 -600 600 {lab=VSS}
C {lab_pin.sym} -600 600 0 1 {name=l31 lab=VSS}
N -440 600 -460 600 {lab=ENB}
C {lab_pin.sym} -460 600 0 0 {name=l32 lab=ENB}
N -400 600 -300 600 {lab=VDD}
C {lab_pin.sym} -300 600 0 1 {name=l33 lab=VDD}
N -200 670 -200 650 {lab=pcasc}
N -200 730 -200 750 {lab=VDD}
C {lab_pin.sym} -200 750 0 0 {name=l34 lab=VDD}
N -240 700 -260 700 {lab=EN}
C {lab_pin.sym} -260 700 0 0 {name=l35 lab=EN}
N -200 700 -100 700 {lab=VDD}
C {lab_pin.sym} -100 700 0 1 {name=l36 lab=VDD}

C {ipin.sym} -800 800 0 0 {name=p11 lab=VBNC}
N -800 800 -700 800 {lab=VBNC}
N -700 800 -400 800 {lab=VBNC}
N -700 820 -700 800 {lab=VBNC}
N -400 820 -400 800 {lab=VBNC}
N -700 880 -700 900 {lab=ncasc}
N -700 900 -400 900 {lab=ncasc}
N -400 880 -400 900 {lab=ncasc}
N -400 900 -200 900 {lab=ncasc}
N -200 900 -100 900 {lab=ncasc}
C {lab_pin.sym} -100 900 0 1 {name=l37 lab=ncasc}
N -740 850 -760 850 {lab=EN}
C {lab_pin.sym} -760 850 0 0 {name=l38 lab=EN}
N -700 850 -600 850 {lab=VSS}
C {lab_pin.sym} -600 850 0 1 {name=l39 lab=VSS}
N -440 850 -460 850 {lab=ENB}
C {lab_pin.sym} -460 850 0 0 {name=l40 lab=ENB}
N -400 850 -300 850 {lab=VDD}
C {lab_pin.sym} -300 850 0 1 {name=l41 lab=VDD}
N -200 920 -200 900 {lab=ncasc}
N -200 980 -200 1000 {lab=VSS}
C {lab_pin.sym} -200 1000 0 0 {name=l42 lab=VSS}
N -240 950 -260 950 {lab=ENB}
C {lab_pin.sym} -260 950 0 0 {name=l43 lab=ENB}
N -200 950 -100 950 {lab=VSS}
C {lab_pin.sym} -100 950 0 1 {name=l44 lab=VSS}

T {Output flip} 300 470 0 0 0.3 0.3 {}
N 120 550 40 550 {lab=outA}
C {lab_pin.sym} 40 550 0 0 {name=l45 lab=outA}
N 120 550 320 550 {lab=outA}
N 120 550 120 910 {lab=outA}
N 120 910 320 910 {lab=outA}
N 180 730 320 730 {lab=outB}
N 180 730 180 1090 {lab=outB}
N 180 1090 320 1090 {lab=outB}
N 180 1090 40 1090 {lab=outB}
C {lab_pin.sym} 40 1090 0 0 {name=l46 lab=outB}

N 320 570 320 550 {lab=outA}
N 320 550 620 550 {lab=outA}
N 620 570 620 550 {lab=outA}
N 320 630 320 650 {lab=O1P}
N 320 650 620 650 {lab=O1P}
N 620 630 620 650 {lab=O1P}
N 280 600 260 600 {lab=FLPB}
C {lab_pin.sym} 260 600 0 0 {name=l47 lab=FLPB}
N 320 600 420 600 {lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=VSS}
N 580 600 560 600 {lab=FLP}
C {lab_pin.sym} 560 600 0 0 {name=l49 lab=FLP}
N 620 600 720 600 {lab=VDD}
C {lab_pin.sym} 720 600 0 1 {name=l50 lab=VDD}

N 320 750 320 730 {lab=outB}
N 320 730 620 730 {lab=outB}
N 620 750 620 730 {lab=outB}
N 320 810 320 830 {lab=O1P}
N 320 830 620 830 {lab=O1P}
N 620 810 620 830 {lab=O1P}
N 280 780 260 780 {lab=FLP}
C {lab_pin.sym} 260 780 0 0 {name=l51 lab=FLP}
N 320 780 420 780 {lab=VSS}
C {lab_pin.sym} 420 780 0 1 {name=l52 lab=VSS}
N 580 780 560 780 {lab=FLPB}
C {lab_pin.sym} 560 780 0 0 {name=l53 lab=FLPB}
N 620 780 720 780 {lab=VDD}
C {lab_pin.sym} 720 780 0 1 {name=l54 lab=VDD}

N 320 930 320 910 {lab=outA}
N 320 910 620 910 {lab=outA}
N 620 930 620 910 {lab=outA}
N 320 990 320 1010 {lab=O1N}
N 320 1010 620 1010 {lab=O1N}
N 620 990 620 1010 {lab=O1N}
N 280 960 260 960 {lab=FLP}
C {lab_pin.sym} 260 960 0 0 {name=l55 lab=FLP}
N 320 960 420 960 {lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l56 lab=VSS}
N 580 960 560 960 {lab=FLPB}
C {lab_pin.sym} 560 960 0 0 {name=l57 lab=FLPB}
N 620 960 720 960 {lab=VDD}
C {lab_pin.sym} 720 960 0 1 {name=l58 lab=VDD}

N 320 1110 320 1090 {lab=outB}
N 320 1090 620 1090 {lab=outB}
N 620 1110 620 1090 {lab=outB}
N 320 1170 320 1190 {lab=O1N}
N 320 1190 620 1190 {lab=O1N}
N 620 1170 620 1190 {lab=O1N}
N 280 1140 260 1140 {lab=FLPB}
C {lab_pin.sym} 260 1140 0 0 {name=l59 lab=FLPB}
N 320 1140 420 1140 {lab=VSS}
C {lab_pin.sym} 420 1140 0 1 {name=l60 lab=VSS}
N 580 1140 560 1140 {lab=FLP}
C {lab_pin.sym} 560 1140 0 0 {name=l61 lab=FLP}
N 620 1140 720 1140 {lab=VDD}
C {lab_pin.sym} 720 1140 0 1 {name=l62 lab=VDD}

N 620 650 820 650 {lab=O1P}
N 820 650 900 650 {lab=O1P}
N 820 650 820 830 {lab=O1P}
N 620 830 820 830 {lab=O1P}
C {iopin.sym} 900 650 0 0 {name=p5 lab=O1P}
N 620 1010 820 1010 {lab=O1N}
N 820 1010 820 1190 {lab=O1N}
N 620 1190 820 1190 {lab=O1N}
N 820 1190 900 1190 {lab=O1N}
C {iopin.sym} 900 1190 0 0 {name=p6 lab=O1N}

T {Control inverters} -800 1080 0 0 0.3 0.3 {}
N -740 1170 -580 1170 {lab=VDD}
C {lab_pin.sym} -740 1170 0 0 {name=l63 lab=VDD}
N -580 1170 -180 1170 {lab=VDD}
N -740 1390 -580 1390 {lab=VSS}
C {lab_pin.sym} -740 1390 0 0 {name=l64 lab=VSS}
N -580 1390 -180 1390 {lab=VSS}
N -580 1190 -580 1170 {lab=VDD}
N -580 1370 -580 1390 {lab=VSS}
C {ipin.sym} -740 1280 0 0 {name=p7 lab=EN}
N -740 1280 -640 1280 {lab=EN}
N -620 1220 -640 1220 {lab=EN}
N -640 1220 -640 1280 {lab=EN}
N -640 1280 -640 1340 {lab=EN}
N -640 1340 -620 1340 {lab=EN}
N -580 1250 -580 1280 {lab=ENB}
N -580 1280 -580 1310 {lab=ENB}
N -580 1280 -480 1280 {lab=ENB}
C {lab_pin.sym} -480 1280 0 1 {name=l65 lab=ENB}
N -580 1220 -480 1220 {lab=VDD}
C {lab_pin.sym} -480 1220 0 1 {name=l66 lab=VDD}
N -580 1340 -480 1340 {lab=VSS}
C {lab_pin.sym} -480 1340 0 1 {name=l67 lab=VSS}
N -180 1190 -180 1170 {lab=VDD}
N -180 1370 -180 1390 {lab=VSS}
C {ipin.sym} -340 1280 0 0 {name=p8 lab=FLP}
N -340 1280 -240 1280 {lab=FLP}
N -220 1220 -240 1220 {lab=FLP}
N -240 1220 -240 1280 {lab=FLP}
N -240 1280 -240 1340 {lab=FLP}
N -240 1340 -220 1340 {lab=FLP}
N -180 1250 -180 1280 {lab=FLPB}
N -180 1280 -180 1310 {lab=FLPB}
N -180 1280 -80 1280 {lab=FLPB}
C {lab_pin.sym} -80 1280 0 1 {name=l68 lab=FLPB}
N -180 1220 -80 1220 {lab=VDD}
C {lab_pin.sym} -80 1220 0 1 {name=l69 lab=VDD}
N -180 1340 -80 1340 {lab=VSS}
C {lab_pin.sym} -80 1340 0 1 {name=l70 lab=VSS}

T {Input pair drains to VSS when disabled} 0 1230 0 0 0.3 0.3 {}
T {An off lvt cascode leaks 75 nA at ff, 1.62 V, 125 C, and fourteen
of them held O1P and O1N at the rail with one slice on. The tail
current now leaves to VSS, and the cascode source sits at VSS.
L 0.5 keeps the leakage in normal mode near 30 pA.} 0 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MNDA W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 1370 120 1350 {lab=pdrainA}
N 120 1350 200 1350 {lab=pdrainA}
C {lab_pin.sym} 200 1350 0 1 {name=l73 lab=pdrainA}
N 80 1400 60 1400 {lab=ENB}
C {lab_pin.sym} 60 1400 0 0 {name=l74 lab=ENB}
N 120 1430 120 1450 {lab=VSS}
C {lab_pin.sym} 120 1450 0 0 {name=l75 lab=VSS}
N 120 1400 220 1400 {lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MNDB W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 1370 420 1350 {lab=pdrainB}
N 420 1350 500 1350 {lab=pdrainB}
C {lab_pin.sym} 500 1350 0 1 {name=l77 lab=pdrainB}
N 380 1400 360 1400 {lab=ENB}
C {lab_pin.sym} 360 1400 0 0 {name=l78 lab=ENB}
N 420 1430 420 1450 {lab=VSS}
C {lab_pin.sym} 420 1450 0 0 {name=l79 lab=VSS}
N 420 1400 520 1400 {lab=VSS}
C {lab_pin.sym} 520 1400 0 1 {name=l80 lab=VSS}
