v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
gm2.sch  Miller second stage
================================================================} -860 -780 0 0 0.3 0.3 {}
C {iopin.sym} -900 -780 0 1 {name=p1 lab=VDD}
C {iopin.sym} -900 -750 0 1 {name=p2 lab=VSS}

T {Equalizer} -100 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 460 0 0 {name=MPTRB W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 580 0 0 {name=MNTRB W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 460 0 0 {name=MPEQB W=0.84 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 580 0 0 {name=MNEQB W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 -200 0 0 {name=MNB W=1 L=4 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -380 -320 0 1 {name=MPB W=4 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -320 0 0 {name=MPT W=4 L=4 mult=16 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -60 0 0 {name=MPA W=60 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -60 0 1 {name=MPB2 W=60 L=4 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 200 0 1 {name=MNLA W=1 L=2 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MNLB W=1 L=2 mult=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 0 0 0 {name=CMA model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CMB model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 90 0 0 {name=MNMA W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 90 2 1 {name=MPMA W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 90 0 0 {name=MNMB W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 90 2 1 {name=MPMB W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 -550 0 0 {name=MNEQ W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -550 2 1 {name=MPEQ W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -100 -580 -100 -600 {lab=I2P}
N -100 -600 200 -600 {lab=I2P}
N 200 -600 200 -580 {lab=I2P}
N -100 -520 -100 -500 {lab=I2N}
N -100 -500 200 -500 {lab=I2N}
N 200 -500 200 -520 {lab=I2N}
N -140 -550 -160 -550 {lab=EQ}
C {lab_pin.sym} -160 -550 0 0 {name=l1 lab=EQ}
N -100 -550 0 -550 {lab=VSS}
C {lab_pin.sym} 0 -550 0 1 {name=l2 lab=VSS}
N 160 -550 140 -550 {lab=EQB}
C {lab_pin.sym} 140 -550 0 0 {name=l3 lab=EQB}
N 200 -550 300 -550 {lab=VDD}
C {lab_pin.sym} 300 -550 0 1 {name=l4 lab=VDD}
N -760 -600 -100 -600 {lab=I2P}
N -760 -60 -760 -600 {lab=I2P}
N 200 -500 760 -500 {lab=I2N}
N 760 -500 760 -60 {lab=I2N}

T {Tail bias} -560 -470 0 0 0.3 0.3 {}
T {1/4 of IBIAS} -640 -260 0 0 0.2 0.2 {}
T {4 uA, 16 units} 40 -390 0 0 0.2 0.2 {}
N -520 -400 -400 -400 {lab=VDD}
C {lab_pin.sym} -520 -400 0 0 {name=l5 lab=VDD}
N -400 -400 0 -400 {lab=VDD}
N -400 -350 -400 -400 {lab=VDD}
N 0 -350 0 -400 {lab=VDD}
N -400 -320 -500 -320 {lab=VDD}
C {lab_pin.sym} -500 -320 0 0 {name=l6 lab=VDD}
N 0 -320 100 -320 {lab=VDD}
C {lab_pin.sym} 100 -320 0 1 {name=l7 lab=VDD}
N -360 -320 -340 -320 {lab=pbias}
N -340 -320 -40 -320 {lab=pbias}
N -400 -290 -400 -270 {lab=pbias}
N -400 -270 -340 -270 {lab=pbias}
N -340 -270 -340 -320 {lab=pbias}
N -400 -270 -400 -230 {lab=pbias}
C {ipin.sym} -520 -200 0 0 {name=p9 lab=VBN2}
N -520 -200 -440 -200 {lab=VBN2}
N -400 -170 -400 -150 {lab=VSS}
C {lab_pin.sym} -400 -150 0 0 {name=l8 lab=VSS}
N -400 -200 -300 -200 {lab=VSS}
C {lab_pin.sym} -300 -200 0 1 {name=l9 lab=VSS}

T {Input pair and loads} 300 -300 0 0 0.3 0.3 {}
T {weak inversion, gm/Id 16, L 4 for a gain of 80} -420 -120 0 0 0.2 0.2 {}
T {8 units of the cmfb2 diode} 220 275 0 0 0.2 0.2 {}
N 0 -290 0 -120 {lab=tail}
N 0 -120 -200 -120 {lab=tail}
N -200 -120 -200 -90 {lab=tail}
N 0 -120 200 -120 {lab=tail}
N 200 -120 200 -90 {lab=tail}
N -200 -60 0 -60 {lab=VDD}
N 0 -60 200 -60 {lab=VDD}
C {lab_pin.sym} 0 -60 0 1 {name=l10 lab=VDD}
N -200 -30 -200 140 {lab=OUTN}
N -200 140 -200 170 {lab=OUTN}
N 200 -30 200 140 {lab=OUTP}
N 200 140 200 170 {lab=OUTP}
N -160 200 0 200 {lab=VCMFB2}
N 0 200 160 200 {lab=VCMFB2}
N 0 200 0 260 {lab=VCMFB2}
N 0 260 80 260 {lab=VCMFB2}
C {ipin.sym} 80 260 0 1 {name=p10 lab=VCMFB2}
N -200 200 -300 200 {lab=VSS}
C {lab_pin.sym} -300 200 0 0 {name=l11 lab=VSS}
N 200 200 300 200 {lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=l12 lab=VSS}
N -200 230 -200 320 {lab=VSS}
N 200 230 200 320 {lab=VSS}
N -300 320 -200 320 {lab=VSS}
C {lab_pin.sym} -300 320 0 0 {name=l13 lab=VSS}
N -200 320 200 320 {lab=VSS}

T {Miller capacitors, switched out in trim mode} -860 -180 0 0 0.3 0.3 {}
T {40 pF, I2P to OUTN} -860 -30 0 0 0.2 0.2 {}
T {40 pF, I2N to OUTP} 770 -30 0 0 0.2 0.2 {}
C {ipin.sym} -860 -60 0 0 {name=p3 lab=I2P}
N -860 -60 -760 -60 {lab=I2P}
N -760 -60 -700 -60 {lab=I2P}
N -700 -60 -240 -60 {lab=I2P}
N -700 -60 -700 -30 {lab=I2P}
N -700 30 -700 40 {lab=millerA}
N -700 40 -700 60 {lab=millerA}
N -700 40 -420 40 {lab=millerA}
N -420 40 -420 60 {lab=millerA}
N -700 120 -700 140 {lab=OUTN}
N -420 120 -420 140 {lab=OUTN}
N -740 90 -760 90 {lab=TRIMB}
C {lab_pin.sym} -760 90 0 0 {name=l14 lab=TRIMB}
N -700 90 -600 90 {lab=VSS}
C {lab_pin.sym} -600 90 0 1 {name=l15 lab=VSS}
N -460 90 -480 90 {lab=TRIM}
C {lab_pin.sym} -480 90 0 0 {name=l16 lab=TRIM}
N -420 90 -320 90 {lab=VDD}
C {lab_pin.sym} -320 90 0 1 {name=l17 lab=VDD}
N -200 140 -420 140 {lab=OUTN}
N -420 140 -700 140 {lab=OUTN}
N -700 140 -860 140 {lab=OUTN}
C {opin.sym} -860 140 0 1 {name=p6 lab=OUTN}

C {ipin.sym} 860 -60 0 1 {name=p4 lab=I2N}
N 860 -60 760 -60 {lab=I2N}
N 760 -60 700 -60 {lab=I2N}
N 700 -60 240 -60 {lab=I2N}
N 700 -60 700 -30 {lab=I2N}
N 700 30 700 40 {lab=millerB}
N 700 40 700 60 {lab=millerB}
N 700 40 420 40 {lab=millerB}
N 420 40 420 60 {lab=millerB}
N 420 120 420 140 {lab=OUTP}
N 700 120 700 140 {lab=OUTP}
N 380 90 360 90 {lab=TRIMB}
C {lab_pin.sym} 360 90 0 0 {name=l18 lab=TRIMB}
N 420 90 520 90 {lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l19 lab=VSS}
N 660 90 640 90 {lab=TRIM}
C {lab_pin.sym} 640 90 0 0 {name=l20 lab=TRIM}
N 700 90 800 90 {lab=VDD}
C {lab_pin.sym} 800 90 0 1 {name=l21 lab=VDD}
N 200 140 420 140 {lab=OUTP}
N 420 140 700 140 {lab=OUTP}
N 700 140 860 140 {lab=OUTP}
C {opin.sym} 860 140 0 0 {name=p5 lab=OUTP}

T {Control inverters} -640 370 0 0 0.3 0.3 {}
N -640 410 -480 410 {lab=VDD}
C {lab_pin.sym} -640 410 0 0 {name=l22 lab=VDD}
N -480 410 -80 410 {lab=VDD}
N -640 630 -480 630 {lab=VSS}
C {lab_pin.sym} -640 630 0 0 {name=l23 lab=VSS}
N -480 630 -80 630 {lab=VSS}
N -480 430 -480 410 {lab=VDD}
N -480 610 -480 630 {lab=VSS}
C {ipin.sym} -640 520 0 0 {name=p7 lab=TRIM}
N -640 520 -540 520 {lab=TRIM}
N -520 460 -540 460 {lab=TRIM}
N -540 460 -540 520 {lab=TRIM}
N -540 520 -540 580 {lab=TRIM}
N -540 580 -520 580 {lab=TRIM}
N -480 490 -480 520 {lab=TRIMB}
N -480 520 -480 550 {lab=TRIMB}
N -480 520 -380 520 {lab=TRIMB}
C {lab_pin.sym} -380 520 0 1 {name=l24 lab=TRIMB}
N -480 460 -380 460 {lab=VDD}
C {lab_pin.sym} -380 460 0 1 {name=l25 lab=VDD}
N -480 580 -380 580 {lab=VSS}
C {lab_pin.sym} -380 580 0 1 {name=l26 lab=VSS}
N -80 430 -80 410 {lab=VDD}
N -80 610 -80 630 {lab=VSS}
C {ipin.sym} -240 520 0 0 {name=p8 lab=EQ}
N -240 520 -140 520 {lab=EQ}
N -120 460 -140 460 {lab=EQ}
N -140 460 -140 520 {lab=EQ}
N -140 520 -140 580 {lab=EQ}
N -140 580 -120 580 {lab=EQ}
N -80 490 -80 520 {lab=EQB}
N -80 520 -80 550 {lab=EQB}
N -80 520 20 520 {lab=EQB}
C {lab_pin.sym} 20 520 0 1 {name=l27 lab=EQB}
N -80 460 20 460 {lab=VDD}
C {lab_pin.sym} 20 460 0 1 {name=l28 lab=VDD}
N -80 580 20 580 {lab=VSS}
C {lab_pin.sym} 20 580 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -250 0 0 {name=CIP model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
N -820 -280 -820 -300 {lab=I2P}
N -820 -300 -760 -300 {lab=I2P}
C {lab_pin.sym} -820 -220 0 0 {name=l20 lab=VSS}
T {3.5 pF each, first-stage common mode.
After the output chopper, so the
differential charge is never swapped} -1120 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -250 0 0 {name=CIN model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
N 820 -280 820 -300 {lab=I2N}
N 820 -300 760 -300 {lab=I2N}
C {lab_pin.sym} 820 -220 0 1 {name=l21 lab=VSS}
