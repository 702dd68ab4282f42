v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
cmfb1.sch  first-stage common-mode loop
================================================================} -420 -580 0 0 0.3 0.3 {}
C {iopin.sym} -460 -580 0 1 {name=p1 lab=VDD}
C {iopin.sym} -460 -550 0 1 {name=p2 lab=VSS}
C {ipin.sym} -460 -490 0 0 {name=p5 lab=VCMREF1}

N -200 -400 150 -400 {lab=VDD}
C {lab_pin.sym} -200 -400 0 0 {name=l1 lab=VDD}
N 150 -400 420 -400 {lab=VDD}
N 420 -400 670 -400 {lab=VDD}
N -200 200 -100 200 {lab=VSS}
C {lab_pin.sym} -200 200 0 0 {name=l2 lab=VSS}
N -100 200 20 200 {lab=VSS}
N 20 200 410 200 {lab=VSS}
N 410 200 800 200 {lab=VSS}
N 800 200 920 200 {lab=VSS}

T {Tail bias} 200 -470 0 0 0.3 0.3 {}
T {mirror master of the tails} 440 -385 0 0 0.2 0.2 {}
T {1/8 of IBIAS} 220 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -210 0 0 {name=MNB W=1 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MPB W=4 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 170 -320 0 1 {name=MPT1 W=4 L=4 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 -320 0 0 {name=MPT2 W=4 L=4 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MP1S W=2 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 1 {name=MP1R W=2 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -120 0 1 {name=MP2S W=2 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -120 0 0 {name=MP2R W=2 L=1 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 390 60 0 0 {name=MND W=1 L=1 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 150 -350 150 -400 {lab=VDD}
N 420 -350 420 -400 {lab=VDD}
N 670 -350 670 -400 {lab=VDD}
N 150 -320 50 -320 {lab=VDD}
C {lab_pin.sym} 50 -320 0 0 {name=l3 lab=VDD}
N 420 -320 520 -320 {lab=VDD}
C {lab_pin.sym} 520 -320 0 1 {name=l4 lab=VDD}
N 670 -320 770 -320 {lab=VDD}
C {lab_pin.sym} 770 -320 0 1 {name=l5 lab=VDD}
N 380 -320 360 -320 {lab=pbias}
N 360 -320 190 -320 {lab=pbias}
N 360 -320 360 -270 {lab=pbias}
N 360 -270 420 -270 {lab=pbias}
N 420 -290 420 -270 {lab=pbias}
N 420 -270 600 -270 {lab=pbias}
N 600 -270 600 -320 {lab=pbias}
N 600 -320 630 -320 {lab=pbias}
N 420 -270 420 -240 {lab=pbias}
C {ipin.sym} 330 -210 0 0 {name=p7 lab=VBN}
N 330 -210 380 -210 {lab=VBN}
N 420 -180 420 -160 {lab=VSS}
C {lab_pin.sym} 420 -160 0 0 {name=l6 lab=VSS}
N 420 -210 520 -210 {lab=VSS}
C {lab_pin.sym} 520 -210 0 1 {name=l7 lab=VSS}

T {Common-mode sense pairs, weak inversion} -260 -230 0 0 0.2 0.2 {}
N 150 -290 150 -170 {lab=tail1}
N 20 -150 20 -170 {lab=tail1}
N 20 -170 150 -170 {lab=tail1}
N 150 -170 280 -170 {lab=tail1}
N 280 -170 280 -150 {lab=tail1}
N 670 -290 670 -170 {lab=tail2}
N 540 -150 540 -170 {lab=tail2}
N 540 -170 670 -170 {lab=tail2}
N 670 -170 800 -170 {lab=tail2}
N 800 -170 800 -150 {lab=tail2}
N 20 -120 150 -120 {lab=VDD}
N 150 -120 280 -120 {lab=VDD}
C {lab_pin.sym} 150 -120 0 0 {name=l8 lab=VDD}
N 540 -120 670 -120 {lab=VDD}
N 670 -120 800 -120 {lab=VDD}
C {lab_pin.sym} 670 -120 0 0 {name=l9 lab=VDD}
N 320 -120 410 -120 {lab=VCMREF1}
N 410 -120 500 -120 {lab=VCMREF1}
N 410 -120 410 -90 {lab=VCMREF1}
C {lab_pin.sym} 410 -90 0 1 {name=l10 lab=VCMREF1}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=O1P}
N -200 -120 -100 -120 {lab=O1P}
N -100 -120 -20 -120 {lab=O1P}
C {ipin.sym} 1020 -120 0 1 {name=p4 lab=O1N}
N 1020 -120 920 -120 {lab=O1N}
N 920 -120 840 -120 {lab=O1N}
N 20 -90 20 200 {lab=VSS}
N 800 -90 800 200 {lab=VSS}
N 280 -90 280 -40 {lab=VCMFB1}
N 540 -90 540 -40 {lab=VCMFB1}
N 280 -40 410 -40 {lab=VCMFB1}
N 410 -40 540 -40 {lab=VCMFB1}

T {diode load} 440 110 0 0 0.2 0.2 {}
N 410 -40 410 0 {lab=VCMFB1}
N 410 0 410 30 {lab=VCMFB1}
N 370 60 350 60 {lab=VCMFB1}
N 350 60 350 0 {lab=VCMFB1}
N 350 0 410 0 {lab=VCMFB1}
N 410 0 480 0 {lab=VCMFB1}
C {opin.sym} 480 0 0 0 {name=p6 lab=VCMFB1}
N 410 90 410 200 {lab=VSS}
N 410 60 510 60 {lab=VSS}
C {lab_pin.sym} 510 60 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -60 0 0 {name=CCP model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -60 0 0 {name=CCN model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
N -100 -120 -100 -90 {lab=O1P}
N -100 -30 -100 200 {lab=VSS}
N 920 -120 920 -90 {lab=O1N}
N 920 -30 920 200 {lab=VSS}
T {Common-mode compensation} -420 -10 0 0 0.3 0.3 {}
T {CCP, CCN 3.5 pF, hold the margin
with Cm out and with Cm bootstrapped} -420 30 0 0 0.2 0.2 {}
