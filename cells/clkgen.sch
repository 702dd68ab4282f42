v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
clkgen.sch  non-overlapping two-phase clock generator
================================================================} -300 -580 0 0 0.3 0.3 {}
C {iopin.sym} -420 -580 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 -550 0 1 {name=p2 lab=VSS}
C {ipin.sym} -420 -500 0 0 {name=p5 lab=OPEN}

T {Phase request, PHASE2 high asks for phase 2} -300 -420 0 0 0.3 0.3 {}
N -300 -300 20 -300 {lab=VDD}
C {lab_pin.sym} -300 -300 0 0 {name=l1 lab=VDD}
N -300 110 20 110 {lab=VSS}
C {lab_pin.sym} -300 110 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPR1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPR2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNR1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=MNR2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPIR W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNIR W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=MPA1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPB1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MPC1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MNA1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNB1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 60 0 0 {name=MNC1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 460 0 0 {name=MPA2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 540 0 0 {name=MPB2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 620 0 0 {name=MPC2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=MNA2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 760 0 0 {name=MNB2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 760 0 0 {name=MNC2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MPIA1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=MNIA1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -60 0 0 {name=MPID1 W=1.68 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 60 0 0 {name=MNID1 W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -60 0 0 {name=MPIE1 W=1.68 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 60 0 0 {name=MNIE1 W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MPIA2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 760 0 0 {name=MNIA2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 640 0 0 {name=MPID2 W=1.68 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 760 0 0 {name=MNID2 W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 640 0 0 {name=MPIE2 W=1.68 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 760 0 0 {name=MNIE2 W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 1140 0 0 {name=MPIG1 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1260 0 0 {name=MNIG1 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 1140 0 0 {name=MPIH1 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 1260 0 0 {name=MNIH1 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1140 0 0 {name=MPIK1 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1260 0 0 {name=MNIK1 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1140 0 0 {name=MPIG2 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1260 0 0 {name=MNIG2 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1140 0 0 {name=MPIH2 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1260 0 0 {name=MNIH2 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1140 0 0 {name=MPIK2 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1260 0 0 {name=MNIK2 W=0.42 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -190 20 -300 {lab=VDD}
N 20 -130 20 -110 {lab=REQM}
N 20 -50 20 0 {lab=PHASE2}
N 20 0 20 30 {lab=PHASE2}
N 20 90 20 110 {lab=VSS}
N 380 90 380 110 {lab=VSS}
N 20 0 380 0 {lab=PHASE2}
N 380 0 380 30 {lab=PHASE2}
N 380 0 500 0 {lab=PHASE2}
N 500 0 560 0 {lab=PHASE2}
C {lab_pin.sym} 500 0 0 0 {name=l3 lab=PHASE2}
C {ipin.sym} -300 -50 0 0 {name=p3 lab=CLK}
N -300 -50 -200 -50 {lab=CLK}
N -200 -160 -200 -50 {lab=CLK}
N -200 -50 -200 60 {lab=CLK}
N -200 -160 -20 -160 {lab=CLK}
N -200 60 -20 60 {lab=CLK}
N -20 -80 -60 -80 {lab=HALT}
C {lab_pin.sym} -60 -80 0 0 {name=l4 lab=HALT}
C {ipin.sym} 290 60 0 0 {name=p4 lab=HALT}
N 290 60 340 60 {lab=HALT}
N 20 -160 120 -160 {lab=VDD}
C {lab_pin.sym} 120 -160 0 1 {name=l5 lab=VDD}
N 20 -80 120 -80 {lab=VDD}
C {lab_pin.sym} 120 -80 0 1 {name=l6 lab=VDD}
N 20 60 120 60 {lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l7 lab=VSS}
N 380 60 480 60 {lab=VSS}
C {lab_pin.sym} 480 60 0 1 {name=l8 lab=VSS}

T {Cross-coupled NOR3 pair, OPEN clears both} 560 -420 0 0 0.3 0.3 {}
N 20 -300 720 -300 {lab=VDD}
N 20 110 380 110 {lab=VSS}
N 380 110 720 110 {lab=VSS}
N 720 -270 720 -300 {lab=VDD}
N 720 -210 720 -190 {lab=NA1}
N 720 -130 720 -110 {lab=NB1}
N 720 -50 720 0 {lab=N1}
N 720 0 720 30 {lab=N1}
N 720 0 1020 0 {lab=N1}
N 1020 0 1020 30 {lab=N1}
N 1020 0 1300 0 {lab=N1}
N 1300 0 1300 30 {lab=N1}
N 1300 0 1460 0 {lab=N1}
N 720 90 720 110 {lab=VSS}
N 1020 90 1020 110 {lab=VSS}
N 1300 90 1300 110 {lab=VSS}
N 720 110 1020 110 {lab=VSS}
N 1020 110 1300 110 {lab=VSS}
N 1300 110 1520 110 {lab=VSS}
N 680 -240 560 -240 {lab=PHASE2}
N 560 -240 560 0 {lab=PHASE2}
N 560 0 560 60 {lab=PHASE2}
N 560 60 680 60 {lab=PHASE2}
N 680 -160 660 -160 {lab=OPEN}
C {lab_pin.sym} 660 -160 0 0 {name=l9 lab=OPEN}
N 680 -80 660 -80 {lab=F2}
C {lab_pin.sym} 660 -80 0 0 {name=l10 lab=F2}
N 980 60 960 60 {lab=OPEN}
C {lab_pin.sym} 960 60 0 0 {name=l11 lab=OPEN}
N 1260 60 1240 60 {lab=F2}
C {lab_pin.sym} 1240 60 0 0 {name=l12 lab=F2}
N 720 -240 820 -240 {lab=VDD}
C {lab_pin.sym} 820 -240 0 1 {name=l13 lab=VDD}
N 720 -160 820 -160 {lab=VDD}
C {lab_pin.sym} 820 -160 0 1 {name=l14 lab=VDD}
N 720 -80 820 -80 {lab=VDD}
C {lab_pin.sym} 820 -80 0 1 {name=l15 lab=VDD}
N 720 60 820 60 {lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l16 lab=VSS}
N 1020 60 1120 60 {lab=VSS}
C {lab_pin.sym} 1120 60 0 1 {name=l17 lab=VSS}
N 1300 60 1400 60 {lab=VSS}
C {lab_pin.sym} 1400 60 0 1 {name=l18 lab=VSS}

T {Drivers} 1460 -420 0 0 0.3 0.3 {}
T {D and E drive four gates} 1720 -220 0 0 0.2 0.2 {}
N 720 -300 1520 -300 {lab=VDD}
N 1520 -300 1780 -300 {lab=VDD}
N 1780 -300 2140 -300 {lab=VDD}
N 1520 110 1780 110 {lab=VSS}
N 1780 110 2140 110 {lab=VSS}
N 1520 -90 1520 -300 {lab=VDD}
N 1520 90 1520 110 {lab=VSS}
N 1480 -60 1460 -60 {lab=N1}
N 1460 -60 1460 0 {lab=N1}
N 1460 0 1460 60 {lab=N1}
N 1460 60 1480 60 {lab=N1}
N 1520 -30 1520 0 {lab=M1}
N 1520 0 1520 30 {lab=M1}
N 1520 0 1720 0 {lab=M1}
N 1520 -60 1620 -60 {lab=VDD}
C {lab_pin.sym} 1620 -60 0 1 {name=l19 lab=VDD}
N 1520 60 1620 60 {lab=VSS}
C {lab_pin.sym} 1620 60 0 1 {name=l20 lab=VSS}
N 1780 -90 1780 -300 {lab=VDD}
N 1780 90 1780 110 {lab=VSS}
N 1740 -60 1720 -60 {lab=M1}
N 1720 -60 1720 0 {lab=M1}
N 1720 0 1720 60 {lab=M1}
N 1720 60 1740 60 {lab=M1}
N 1780 -30 1780 0 {lab=PH1}
N 1780 0 1780 30 {lab=PH1}
N 1780 0 1920 0 {lab=PH1}
C {opin.sym} 1920 0 0 0 {name=p6 lab=PH1}
N 1780 -60 1880 -60 {lab=VDD}
C {lab_pin.sym} 1880 -60 0 1 {name=l21 lab=VDD}
N 1780 60 1880 60 {lab=VSS}
C {lab_pin.sym} 1880 60 0 1 {name=l22 lab=VSS}
N 2140 -90 2140 -300 {lab=VDD}
N 2140 90 2140 110 {lab=VSS}
N 2100 -60 2080 -60 {lab=PH1}
N 2080 -60 2080 0 {lab=PH1}
N 2080 0 2080 60 {lab=PH1}
N 2080 60 2100 60 {lab=PH1}
N 2080 0 2040 0 {lab=PH1}
C {lab_pin.sym} 2040 0 0 0 {name=l23 lab=PH1}
N 2140 -30 2140 0 {lab=PH1B}
N 2140 0 2140 30 {lab=PH1B}
N 2140 0 2280 0 {lab=PH1B}
C {opin.sym} 2280 0 0 0 {name=p7 lab=PH1B}
N 2140 -60 2240 -60 {lab=VDD}
C {lab_pin.sym} 2240 -60 0 1 {name=l24 lab=VDD}
N 2140 60 2240 60 {lab=VSS}
C {lab_pin.sym} 2240 60 0 1 {name=l25 lab=VSS}

N -300 400 20 400 {lab=VDD}
C {lab_pin.sym} -300 400 0 0 {name=l26 lab=VDD}
N -300 810 20 810 {lab=VSS}
C {lab_pin.sym} -300 810 0 0 {name=l27 lab=VSS}
N 20 610 20 400 {lab=VDD}
N 20 790 20 810 {lab=VSS}
N -20 640 -40 640 {lab=PHASE2}
N -40 640 -40 700 {lab=PHASE2}
N -40 700 -40 760 {lab=PHASE2}
N -40 760 -20 760 {lab=PHASE2}
N -40 700 -80 700 {lab=PHASE2}
C {lab_pin.sym} -80 700 0 0 {name=l28 lab=PHASE2}
N 20 670 20 700 {lab=PHASE1}
N 20 700 20 730 {lab=PHASE1}
N 20 700 440 700 {lab=PHASE1}
N 440 700 560 700 {lab=PHASE1}
C {lab_pin.sym} 440 700 0 0 {name=l29 lab=PHASE1}
N 20 640 120 640 {lab=VDD}
C {lab_pin.sym} 120 640 0 1 {name=l30 lab=VDD}
N 20 760 120 760 {lab=VSS}
C {lab_pin.sym} 120 760 0 1 {name=l31 lab=VSS}

N 20 400 720 400 {lab=VDD}
N 20 810 720 810 {lab=VSS}
N 720 430 720 400 {lab=VDD}
N 720 490 720 510 {lab=NA2}
N 720 570 720 590 {lab=NB2}
N 720 650 720 700 {lab=N2}
N 720 700 720 730 {lab=N2}
N 720 700 1020 700 {lab=N2}
N 1020 700 1020 730 {lab=N2}
N 1020 700 1300 700 {lab=N2}
N 1300 700 1300 730 {lab=N2}
N 1300 700 1460 700 {lab=N2}
N 720 790 720 810 {lab=VSS}
N 1020 790 1020 810 {lab=VSS}
N 1300 790 1300 810 {lab=VSS}
N 720 810 1020 810 {lab=VSS}
N 1020 810 1300 810 {lab=VSS}
N 1300 810 1520 810 {lab=VSS}
N 680 460 560 460 {lab=PHASE1}
N 560 460 560 700 {lab=PHASE1}
N 560 700 560 760 {lab=PHASE1}
N 560 760 680 760 {lab=PHASE1}
N 680 540 660 540 {lab=OPEN}
C {lab_pin.sym} 660 540 0 0 {name=l32 lab=OPEN}
N 680 620 660 620 {lab=F1}
C {lab_pin.sym} 660 620 0 0 {name=l33 lab=F1}
N 980 760 960 760 {lab=OPEN}
C {lab_pin.sym} 960 760 0 0 {name=l34 lab=OPEN}
N 1260 760 1240 760 {lab=F1}
C {lab_pin.sym} 1240 760 0 0 {name=l35 lab=F1}
N 720 460 820 460 {lab=VDD}
C {lab_pin.sym} 820 460 0 1 {name=l36 lab=VDD}
N 720 540 820 540 {lab=VDD}
C {lab_pin.sym} 820 540 0 1 {name=l37 lab=VDD}
N 720 620 820 620 {lab=VDD}
C {lab_pin.sym} 820 620 0 1 {name=l38 lab=VDD}
N 720 760 820 760 {lab=VSS}
C {lab_pin.sym} 820 760 0 1 {name=l39 lab=VSS}
N 1020 760 1120 760 {lab=VSS}
C {lab_pin.sym} 1120 760 0 1 {name=l40 lab=VSS}
N 1300 760 1400 760 {lab=VSS}
C {lab_pin.sym} 1400 760 0 1 {name=l41 lab=VSS}

N 720 400 1520 400 {lab=VDD}
N 1520 400 1780 400 {lab=VDD}
N 1780 400 2140 400 {lab=VDD}
N 1520 810 1780 810 {lab=VSS}
N 1780 810 2140 810 {lab=VSS}
N 1520 610 1520 400 {lab=VDD}
N 1520 790 1520 810 {lab=VSS}
N 1480 640 1460 640 {lab=N2}
N 1460 640 1460 700 {lab=N2}
N 1460 700 1460 760 {lab=N2}
N 1460 760 1480 760 {lab=N2}
N 1520 670 1520 700 {lab=M2}
N 1520 700 1520 730 {lab=M2}
N 1520 700 1720 700 {lab=M2}
N 1520 640 1620 640 {lab=VDD}
C {lab_pin.sym} 1620 640 0 1 {name=l42 lab=VDD}
N 1520 760 1620 760 {lab=VSS}
C {lab_pin.sym} 1620 760 0 1 {name=l43 lab=VSS}
N 1780 610 1780 400 {lab=VDD}
N 1780 790 1780 810 {lab=VSS}
N 1740 640 1720 640 {lab=M2}
N 1720 640 1720 700 {lab=M2}
N 1720 700 1720 760 {lab=M2}
N 1720 760 1740 760 {lab=M2}
N 1780 670 1780 700 {lab=PH2}
N 1780 700 1780 730 {lab=PH2}
N 1780 700 1920 700 {lab=PH2}
C {opin.sym} 1920 700 0 0 {name=p8 lab=PH2}
N 1780 640 1880 640 {lab=VDD}
C {lab_pin.sym} 1880 640 0 1 {name=l44 lab=VDD}
N 1780 760 1880 760 {lab=VSS}
C {lab_pin.sym} 1880 760 0 1 {name=l45 lab=VSS}
N 2140 610 2140 400 {lab=VDD}
N 2140 790 2140 810 {lab=VSS}
N 2100 640 2080 640 {lab=PH2}
N 2080 640 2080 700 {lab=PH2}
N 2080 700 2080 760 {lab=PH2}
N 2080 760 2100 760 {lab=PH2}
N 2080 700 2040 700 {lab=PH2}
C {lab_pin.sym} 2040 700 0 0 {name=l46 lab=PH2}
N 2140 670 2140 700 {lab=PH2B}
N 2140 700 2140 730 {lab=PH2B}
N 2140 700 2280 700 {lab=PH2B}
C {opin.sym} 2280 700 0 0 {name=p9 lab=PH2B}
N 2140 640 2240 640 {lab=VDD}
C {lab_pin.sym} 2240 640 0 1 {name=l47 lab=VDD}
N 2140 760 2240 760 {lab=VSS}
C {lab_pin.sym} 2240 760 0 1 {name=l48 lab=VSS}

T {Non-overlap delay from the last edge of each phase} 600 960 0 0 0.3 0.3 {}
T {L 4 sets the non-overlap} 600 1010 0 0 0.2 0.2 {}
N 640 1090 720 1090 {lab=VDD}
C {lab_pin.sym} 640 1090 0 0 {name=l49 lab=VDD}
N 720 1090 980 1090 {lab=VDD}
N 980 1090 1240 1090 {lab=VDD}
N 1240 1090 1720 1090 {lab=VDD}
N 1720 1090 1980 1090 {lab=VDD}
N 1980 1090 2240 1090 {lab=VDD}
N 640 1310 720 1310 {lab=VSS}
C {lab_pin.sym} 640 1310 0 0 {name=l50 lab=VSS}
N 720 1310 980 1310 {lab=VSS}
N 980 1310 1240 1310 {lab=VSS}
N 1240 1310 1720 1310 {lab=VSS}
N 1720 1310 1980 1310 {lab=VSS}
N 1980 1310 2240 1310 {lab=VSS}
N 720 1110 720 1090 {lab=VDD}
N 720 1290 720 1310 {lab=VSS}
N 680 1140 660 1140 {lab=PH1B}
N 660 1140 660 1200 {lab=PH1B}
N 660 1200 660 1260 {lab=PH1B}
N 660 1260 680 1260 {lab=PH1B}
N 660 1200 600 1200 {lab=PH1B}
C {lab_pin.sym} 600 1200 0 0 {name=l51 lab=PH1B}
N 720 1170 720 1200 {lab=G1}
N 720 1200 720 1230 {lab=G1}
N 720 1200 920 1200 {lab=G1}
N 720 1140 820 1140 {lab=VDD}
C {lab_pin.sym} 820 1140 0 1 {name=l52 lab=VDD}
N 720 1260 820 1260 {lab=VSS}
C {lab_pin.sym} 820 1260 0 1 {name=l53 lab=VSS}
N 980 1110 980 1090 {lab=VDD}
N 980 1290 980 1310 {lab=VSS}
N 940 1140 920 1140 {lab=G1}
N 920 1140 920 1200 {lab=G1}
N 920 1200 920 1260 {lab=G1}
N 920 1260 940 1260 {lab=G1}
N 980 1170 980 1200 {lab=H1}
N 980 1200 980 1230 {lab=H1}
N 980 1200 1180 1200 {lab=H1}
N 980 1140 1080 1140 {lab=VDD}
C {lab_pin.sym} 1080 1140 0 1 {name=l54 lab=VDD}
N 980 1260 1080 1260 {lab=VSS}
C {lab_pin.sym} 1080 1260 0 1 {name=l55 lab=VSS}
N 1240 1110 1240 1090 {lab=VDD}
N 1240 1290 1240 1310 {lab=VSS}
N 1200 1140 1180 1140 {lab=H1}
N 1180 1140 1180 1200 {lab=H1}
N 1180 1200 1180 1260 {lab=H1}
N 1180 1260 1200 1260 {lab=H1}
N 1240 1170 1240 1200 {lab=F1}
N 1240 1200 1240 1230 {lab=F1}
N 1240 1200 1400 1200 {lab=F1}
C {lab_pin.sym} 1400 1200 0 1 {name=l56 lab=F1}
N 1240 1140 1340 1140 {lab=VDD}
C {lab_pin.sym} 1340 1140 0 1 {name=l57 lab=VDD}
N 1240 1260 1340 1260 {lab=VSS}
C {lab_pin.sym} 1340 1260 0 1 {name=l58 lab=VSS}

N 1720 1110 1720 1090 {lab=VDD}
N 1720 1290 1720 1310 {lab=VSS}
N 1680 1140 1660 1140 {lab=PH2B}
N 1660 1140 1660 1200 {lab=PH2B}
N 1660 1200 1660 1260 {lab=PH2B}
N 1660 1260 1680 1260 {lab=PH2B}
N 1660 1200 1600 1200 {lab=PH2B}
C {lab_pin.sym} 1600 1200 0 0 {name=l59 lab=PH2B}
N 1720 1170 1720 1200 {lab=G2}
N 1720 1200 1720 1230 {lab=G2}
N 1720 1200 1920 1200 {lab=G2}
N 1720 1140 1820 1140 {lab=VDD}
C {lab_pin.sym} 1820 1140 0 1 {name=l60 lab=VDD}
N 1720 1260 1820 1260 {lab=VSS}
C {lab_pin.sym} 1820 1260 0 1 {name=l61 lab=VSS}
N 1980 1110 1980 1090 {lab=VDD}
N 1980 1290 1980 1310 {lab=VSS}
N 1940 1140 1920 1140 {lab=G2}
N 1920 1140 1920 1200 {lab=G2}
N 1920 1200 1920 1260 {lab=G2}
N 1920 1260 1940 1260 {lab=G2}
N 1980 1170 1980 1200 {lab=H2}
N 1980 1200 1980 1230 {lab=H2}
N 1980 1200 2180 1200 {lab=H2}
N 1980 1140 2080 1140 {lab=VDD}
C {lab_pin.sym} 2080 1140 0 1 {name=l62 lab=VDD}
N 1980 1260 2080 1260 {lab=VSS}
C {lab_pin.sym} 2080 1260 0 1 {name=l63 lab=VSS}
N 2240 1110 2240 1090 {lab=VDD}
N 2240 1290 2240 1310 {lab=VSS}
N 2200 1140 2180 1140 {lab=H2}
N 2180 1140 2180 1200 {lab=H2}
N 2180 1200 2180 1260 {lab=H2}
N 2180 1260 2200 1260 {lab=H2}
N 2240 1170 2240 1200 {lab=F2}
N 2240 1200 2240 1230 {lab=F2}
N 2240 1200 2400 1200 {lab=F2}
C {lab_pin.sym} 2400 1200 0 1 {name=l64 lab=F2}
N 2240 1140 2340 1140 {lab=VDD}
C {lab_pin.sym} 2340 1140 0 1 {name=l65 lab=VDD}
N 2240 1260 2340 1260 {lab=VSS}
C {lab_pin.sym} 2340 1260 0 1 {name=l66 lab=VSS}
