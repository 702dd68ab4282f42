v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
chopper.sch  cross-coupled transmission-gate chopper
================================================================} -420 -380 0 0 0.3 0.3 {}
T {Phase 1 passes A straight to B, phase 2 crosses them.} -420 -310 0 0 0.3 0.3 {}
C {iopin.sym} 600 -380 0 1 {name=p9 lab=VDD}
C {iopin.sym} 600 -350 0 1 {name=p10 lab=VSS}
C {ipin.sym} -340 -240 0 0 {name=p5 lab=PH1}
C {ipin.sym} -340 -210 0 0 {name=p6 lab=PH1B}
C {ipin.sym} -240 -240 0 0 {name=p7 lab=PH2}
C {ipin.sym} -240 -210 0 0 {name=p8 lab=PH2B}
T {MN1-MN4 lvt, both halves conduct
at VDD/2, 1.62 V, -40 C} -420 -160 0 0 0.25 0.25 {}
T {MP1-MP4 W 4, under 6k at ss -40 C
for CHin on 10 pF} -420 -100 0 0 0.25 0.25 {}

T {AP to BP, phase 1} 100 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 1 {name=MP1 W=4 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 540 0 0 {name=MN2 W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 540 2 1 {name=MP2 W=4 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 360 0 0 {name=MN3 W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 360 2 1 {name=MP3 W=4 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MN4 W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 180 2 1 {name=MP4 W=4 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -20 0 -40 0 {lab=PH1}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=PH1}
N 20 0 120 0 {lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l2 lab=VSS}
N 280 0 240 0 {lab=PH1B}
C {lab_pin.sym} 240 0 0 0 {name=l3 lab=PH1B}
N 320 0 420 0 {lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VDD}
N 20 -30 20 -50 {lab=BP}
N 20 -50 320 -50 {lab=BP}
N 320 -30 320 -50 {lab=BP}
N 20 30 20 50 {lab=AP}
N 20 50 320 50 {lab=AP}
N 320 30 320 50 {lab=AP}

T {AN to BP, phase 2} 100 90 0 0 0.25 0.25 {}
N -20 180 -40 180 {lab=PH2}
C {lab_pin.sym} -40 180 0 0 {name=l5 lab=PH2}
N 20 180 120 180 {lab=VSS}
C {lab_pin.sym} 120 180 0 1 {name=l6 lab=VSS}
N 280 180 240 180 {lab=PH2B}
C {lab_pin.sym} 240 180 0 0 {name=l7 lab=PH2B}
N 320 180 420 180 {lab=VDD}
C {lab_pin.sym} 420 180 0 1 {name=l8 lab=VDD}
N 20 150 20 130 {lab=BP}
N 20 130 320 130 {lab=BP}
N 320 150 320 130 {lab=BP}
N 20 210 20 230 {lab=AN}
N 20 230 320 230 {lab=AN}
N 320 210 320 230 {lab=AN}

T {AP to BN, phase 2} 100 270 0 0 0.25 0.25 {}
N -20 360 -40 360 {lab=PH2}
C {lab_pin.sym} -40 360 0 0 {name=l9 lab=PH2}
N 20 360 120 360 {lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l10 lab=VSS}
N 280 360 240 360 {lab=PH2B}
C {lab_pin.sym} 240 360 0 0 {name=l11 lab=PH2B}
N 320 360 420 360 {lab=VDD}
C {lab_pin.sym} 420 360 0 1 {name=l12 lab=VDD}
N 20 330 20 310 {lab=BN}
N 20 310 320 310 {lab=BN}
N 320 330 320 310 {lab=BN}
N 20 390 20 410 {lab=AP}
N 20 410 320 410 {lab=AP}
N 320 390 320 410 {lab=AP}

T {AN to BN, phase 1} 100 450 0 0 0.25 0.25 {}
N -20 540 -40 540 {lab=PH1}
C {lab_pin.sym} -40 540 0 0 {name=l13 lab=PH1}
N 20 540 120 540 {lab=VSS}
C {lab_pin.sym} 120 540 0 1 {name=l14 lab=VSS}
N 280 540 240 540 {lab=PH1B}
C {lab_pin.sym} 240 540 0 0 {name=l15 lab=PH1B}
N 320 540 420 540 {lab=VDD}
C {lab_pin.sym} 420 540 0 1 {name=l16 lab=VDD}
N 20 510 20 490 {lab=BN}
N 20 490 320 490 {lab=BN}
N 320 510 320 490 {lab=BN}
N 20 570 20 590 {lab=AN}
N 20 590 320 590 {lab=AN}
N 320 570 320 590 {lab=AN}

N 20 50 -200 50 {lab=AP}
N -200 50 -420 50 {lab=AP}
N -200 50 -200 410 {lab=AP}
N -200 410 20 410 {lab=AP}
C {iopin.sym} -420 50 0 1 {name=p1 lab=AP}
N 20 230 -140 230 {lab=AN}
N -140 230 -140 590 {lab=AN}
N -140 590 20 590 {lab=AN}
N -140 590 -420 590 {lab=AN}
C {iopin.sym} -420 590 0 1 {name=p2 lab=AN}
N 320 -50 520 -50 {lab=BP}
N 520 -50 600 -50 {lab=BP}
N 520 -50 520 130 {lab=BP}
N 320 130 520 130 {lab=BP}
C {iopin.sym} 600 -50 0 0 {name=p3 lab=BP}
N 320 310 520 310 {lab=BN}
N 520 310 520 490 {lab=BN}
N 320 490 520 490 {lab=BN}
N 520 490 600 490 {lab=BN}
C {iopin.sym} 600 490 0 0 {name=p4 lab=BN}
