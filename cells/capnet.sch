v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
capnet.sch  input and feedback capacitors with pseudo-resistors
================================================================} -600 -580 0 0 0.3 0.3 {}
T {Every junction on VGP and VGN sits in an n-well at VCM or at the
pseudo-resistor midpoint, so it is held near zero bias and leaks
no net current at 125 C.} -600 -500 0 0 0.25 0.25 {}
C {iopin.sym} -660 -580 0 1 {name=p10 lab=VDD}
C {iopin.sym} -660 -550 0 1 {name=p11 lab=VSS}

T {Input capacitors} -200 -300 0 0 0.3 0.3 {}
T {CINP, CINN 100 unit cells
of 102 fF} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -200 1 0 {name=CINP[99:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 200 1 0 {name=CINN[99:0] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 3 0 {name=CFBP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 3 0 {name=CFBN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 350 -300 0 0 {name=MRP1 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 1 {name=MRP2 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 350 300 2 1 {name=MRN1 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 2 0 {name=MRN2 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=MRP3 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -300 0 1 {name=MRP4 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 2 1 {name=MRN3 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1050 300 2 0 {name=MRN4 W=0.42 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -100 2 1 {name=MSP W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 100 0 0 {name=MSN W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -20 3 1 {name=MSC W=0.42 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -100 0 0 {name=MRNFBP W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -100 2 1 {name=MRPFBP W=1 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 100 2 1 {name=MRNFBN W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 0 {name=MRPFBN W=1 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -100 0 0 {name=MRNCIP W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 2 1 {name=MRPCIP W=1 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 100 2 1 {name=MRNCIN W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 100 0 0 {name=MRPCIN W=1 L=0.35 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=MIP W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 700 0 0 {name=MIN W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MJP1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 580 0 0 {name=MJP2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MJN1 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MJN2 W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

T {Reset of the driven plates} -700 -300 0 0 0.3 0.3 {}
T {driven nodes, plain transmission gates} -700 -260 0 0 0.2 0.2 {}
C {iopin.sym} -720 -200 0 1 {name=p1 lab=CIP}
N -720 -200 -580 -200 {lab=CIP}
N -580 -200 -280 -200 {lab=CIP}
N -280 -200 -130 -200 {lab=CIP}
N -580 -130 -580 -200 {lab=CIP}
N -280 -130 -280 -200 {lab=CIP}
N -580 -70 -580 0 {lab=VCM}
N -280 -70 -280 0 {lab=VCM}
N -620 -100 -640 -100 {lab=RESET}
C {lab_pin.sym} -640 -100 0 0 {name=l1 lab=RESET}
N -580 -100 -480 -100 {lab=VSS}
C {lab_pin.sym} -480 -100 0 1 {name=l2 lab=VSS}
N -320 -100 -340 -100 {lab=RESETB}
C {lab_pin.sym} -340 -100 0 0 {name=l3 lab=RESETB}
N -280 -100 -180 -100 {lab=VDD}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VDD}

C {iopin.sym} -720 0 0 1 {name=p7 lab=VCM}
N -720 0 -580 0 {lab=VCM}
N -580 0 -280 0 {lab=VCM}
N -280 0 50 0 {lab=VCM}

C {iopin.sym} -720 200 0 1 {name=p2 lab=CIN}
N -720 200 -580 200 {lab=CIN}
N -580 200 -280 200 {lab=CIN}
N -280 200 -130 200 {lab=CIN}
N -580 130 -580 200 {lab=CIN}
N -280 130 -280 200 {lab=CIN}
N -580 70 -580 0 {lab=VCM}
N -280 70 -280 0 {lab=VCM}
N -620 100 -640 100 {lab=RESET}
C {lab_pin.sym} -640 100 0 0 {name=l5 lab=RESET}
N -580 100 -480 100 {lab=VSS}
C {lab_pin.sym} -480 100 0 1 {name=l6 lab=VSS}
N -320 100 -340 100 {lab=RESETB}
C {lab_pin.sym} -340 100 0 0 {name=l7 lab=RESETB}
N -280 100 -180 100 {lab=VDD}
C {lab_pin.sym} -180 100 0 1 {name=l8 lab=VDD}

T {VG short and reset} 60 -300 0 0 0.3 0.3 {}
T {minimum junctions,
n-well at VCM} 40 -160 0 0 0.2 0.2 {}
N -70 -200 20 -200 {lab=VGP}
N 20 -200 200 -200 {lab=VGP}
N 20 -200 20 -260 {lab=VGP}
C {iopin.sym} 20 -260 3 0 {name=p5 lab=VGP}
N -70 200 20 200 {lab=VGN}
N 20 200 200 200 {lab=VGN}
N 20 200 20 260 {lab=VGN}
C {iopin.sym} 20 260 1 0 {name=p6 lab=VGN}
N 200 -130 200 -200 {lab=VGP}
N 200 130 200 200 {lab=VGN}
N 200 -70 200 0 {lab=VGM}
N 200 0 200 70 {lab=VGM}
N 110 0 200 0 {lab=VGM}
C {lab_pin.sym} 200 0 0 1 {name=l9 lab=VGM}
N 80 0 80 20 {lab=VCM}
N 80 20 50 20 {lab=VCM}
N 50 20 50 0 {lab=VCM}
N 80 -40 80 -60 {lab=RESETB}
C {lab_pin.sym} 80 -60 0 0 {name=l10 lab=RESETB}
N 160 -100 140 -100 {lab=JOIN}
C {lab_pin.sym} 140 -100 0 0 {name=l11 lab=JOIN}
N 160 100 140 100 {lab=JOIN}
C {lab_pin.sym} 140 100 0 0 {name=l12 lab=JOIN}
N 200 -100 300 -100 {lab=VCM}
C {lab_pin.sym} 300 -100 0 1 {name=l13 lab=VCM}
N 200 100 300 100 {lab=VCM}
C {lab_pin.sym} 300 100 0 1 {name=l14 lab=VCM}

T {Feedback capacitors and pseudo-resistors} 330 -470 0 0 0.3 0.3 {}
T {two back-to-back pairs in series, each with its well at its midpoint} 330 -430 0 0 0.2 0.2 {}
T {L 0.5, gate area adds to Cfb (0.7% at L 1). Two pairs in series halve that
capacitance and double the resistance, whose high-pass with the low MIM Cfb
cost 3% of gain at 500 Hz at 125 C with one pair. Four pairs gained 0.3% at
ff, 125 C, but raised the static gain from vg to the outputs from about 165
to 460 at -40 C, which put the static outputs beyond 0.3 V} 560 -410 0 0 0.2 0.2 {}
T {CFBP, CFBN one unit cell, bottom
plate on the driven side} 1100 -330 0 0 0.2 0.2 {}
N 200 -200 370 -200 {lab=VGP}
N 370 -200 470 -200 {lab=VGP}
N 530 -200 630 -200 {lab=FBP}
N 370 -270 370 -250 {lab=VGP}
N 370 -250 370 -200 {lab=VGP}
N 330 -300 330 -250 {lab=VGP}
N 330 -250 370 -250 {lab=VGP}
N 630 -270 630 -250 {lab=MIDP}
N 670 -300 670 -250 {lab=MIDP}
N 670 -250 630 -250 {lab=MIDP}
N 670 -250 730 -250 {lab=MIDP}
N 730 -300 730 -250 {lab=MIDP}
N 730 -250 770 -250 {lab=MIDP}
N 770 -270 770 -250 {lab=MIDP}
N 1030 -270 1030 -250 {lab=FBP}
N 1070 -300 1070 -250 {lab=FBP}
N 1070 -250 1030 -250 {lab=FBP}
N 1030 -250 1030 -200 {lab=FBP}
N 770 -330 770 -350 {lab=XRP2}
N 770 -350 870 -350 {lab=XRP2}
N 870 -350 900 -350 {lab=XRP2}
N 900 -350 930 -350 {lab=XRP2}
N 930 -350 1030 -350 {lab=XRP2}
N 1030 -350 1030 -330 {lab=XRP2}
N 770 -300 870 -300 {lab=XRP2}
N 870 -300 870 -350 {lab=XRP2}
N 1030 -300 930 -300 {lab=XRP2}
N 930 -300 930 -350 {lab=XRP2}
C {lab_pin.sym} 900 -350 0 0 {name=l38 lab=XRP2}
N 370 -330 370 -350 {lab=XRP}
N 370 -350 470 -350 {lab=XRP}
N 470 -350 500 -350 {lab=XRP}
N 500 -350 530 -350 {lab=XRP}
N 530 -350 630 -350 {lab=XRP}
N 630 -350 630 -330 {lab=XRP}
N 370 -300 470 -300 {lab=XRP}
N 470 -300 470 -350 {lab=XRP}
N 630 -300 530 -300 {lab=XRP}
N 530 -300 530 -350 {lab=XRP}
C {lab_pin.sym} 500 -350 0 0 {name=l15 lab=XRP}

N 200 200 370 200 {lab=VGN}
N 370 200 470 200 {lab=VGN}
N 530 200 630 200 {lab=FBN}
N 370 270 370 250 {lab=VGN}
N 370 250 370 200 {lab=VGN}
N 330 300 330 250 {lab=VGN}
N 330 250 370 250 {lab=VGN}
N 630 270 630 250 {lab=MIDN}
N 670 300 670 250 {lab=MIDN}
N 670 250 630 250 {lab=MIDN}
N 670 250 730 250 {lab=MIDN}
N 730 300 730 250 {lab=MIDN}
N 730 250 770 250 {lab=MIDN}
N 770 270 770 250 {lab=MIDN}
N 1030 270 1030 250 {lab=FBN}
N 1070 300 1070 250 {lab=FBN}
N 1070 250 1030 250 {lab=FBN}
N 1030 250 1030 200 {lab=FBN}
N 770 330 770 350 {lab=XRN2}
N 770 350 870 350 {lab=XRN2}
N 870 350 900 350 {lab=XRN2}
N 900 350 930 350 {lab=XRN2}
N 930 350 1030 350 {lab=XRN2}
N 1030 350 1030 330 {lab=XRN2}
N 770 300 870 300 {lab=XRN2}
N 870 300 870 350 {lab=XRN2}
N 1030 300 930 300 {lab=XRN2}
N 930 300 930 350 {lab=XRN2}
C {lab_pin.sym} 900 350 0 0 {name=l39 lab=XRN2}
N 370 330 370 350 {lab=XRN}
N 370 350 470 350 {lab=XRN}
N 470 350 500 350 {lab=XRN}
N 500 350 530 350 {lab=XRN}
N 530 350 630 350 {lab=XRN}
N 630 350 630 330 {lab=XRN}
N 370 300 470 300 {lab=XRN}
N 470 300 470 350 {lab=XRN}
N 630 300 530 300 {lab=XRN}
N 530 300 530 350 {lab=XRN}
C {lab_pin.sym} 500 350 0 0 {name=l16 lab=XRN}

N 630 -200 780 -200 {lab=FBP}
N 780 -200 1030 -200 {lab=FBP}
N 1030 -200 1080 -200 {lab=FBP}
N 1080 -200 1200 -200 {lab=FBP}
C {iopin.sym} 1200 -200 0 0 {name=p3 lab=FBP}
N 780 -130 780 -200 {lab=FBP}
N 1080 -130 1080 -200 {lab=FBP}
N 780 -70 780 0 {lab=VCM}
N 1080 -70 1080 0 {lab=VCM}
N 740 -100 720 -100 {lab=RESET}
C {lab_pin.sym} 720 -100 0 0 {name=l17 lab=RESET}
N 780 -100 880 -100 {lab=VSS}
C {lab_pin.sym} 880 -100 0 1 {name=l18 lab=VSS}
N 1040 -100 1020 -100 {lab=RESETB}
C {lab_pin.sym} 1020 -100 0 0 {name=l19 lab=RESETB}
N 1080 -100 1180 -100 {lab=VDD}
C {lab_pin.sym} 1180 -100 0 1 {name=l20 lab=VDD}

N 780 0 1080 0 {lab=VCM}
N 1080 0 1180 0 {lab=VCM}
C {lab_pin.sym} 1180 0 0 1 {name=l21 lab=VCM}

N 630 200 780 200 {lab=FBN}
N 780 200 1030 200 {lab=FBN}
N 1030 200 1080 200 {lab=FBN}
N 1080 200 1200 200 {lab=FBN}
C {iopin.sym} 1200 200 0 0 {name=p4 lab=FBN}
N 780 130 780 200 {lab=FBN}
N 1080 130 1080 200 {lab=FBN}
N 780 70 780 0 {lab=VCM}
N 1080 70 1080 0 {lab=VCM}
N 740 100 720 100 {lab=RESET}
C {lab_pin.sym} 720 100 0 0 {name=l22 lab=RESET}
N 780 100 880 100 {lab=VSS}
C {lab_pin.sym} 880 100 0 1 {name=l23 lab=VSS}
N 1040 100 1020 100 {lab=RESETB}
C {lab_pin.sym} 1020 100 0 0 {name=l24 lab=RESETB}
N 1080 100 1180 100 {lab=VDD}
C {lab_pin.sym} 1180 100 0 1 {name=l25 lab=VDD}

T {Control complements} -340 420 0 0 0.3 0.3 {}
C {ipin.sym} -340 600 0 0 {name=p9 lab=RESET}
N -340 600 -240 600 {lab=RESET}
N -340 470 -180 470 {lab=VDD}
N -180 470 320 470 {lab=VDD}
C {lab_pin.sym} -340 470 0 0 {name=l26 lab=VDD}
N -340 750 -180 750 {lab=VSS}
N -180 750 320 750 {lab=VSS}
N 320 750 640 750 {lab=VSS}
C {lab_pin.sym} -340 750 0 0 {name=l27 lab=VSS}
N -220 500 -240 500 {lab=RESET}
N -240 500 -240 600 {lab=RESET}
N -240 600 -240 700 {lab=RESET}
N -240 700 -220 700 {lab=RESET}
N -180 530 -180 600 {lab=RESETB}
N -180 600 -180 670 {lab=RESETB}
N -180 600 -80 600 {lab=RESETB}
C {lab_pin.sym} -80 600 0 1 {name=l28 lab=RESETB}
N -180 730 -180 750 {lab=VSS}
N -180 500 -80 500 {lab=VDD}
C {lab_pin.sym} -80 500 0 1 {name=l29 lab=VDD}
N -180 700 -80 700 {lab=VSS}
C {lab_pin.sym} -80 700 0 1 {name=l30 lab=VSS}

T {JOIN low on SHORT or RESET} 360 420 0 0 0.2 0.2 {}
C {ipin.sym} 100 600 0 0 {name=p8 lab=SHORT}
N 100 600 180 600 {lab=SHORT}
N 180 500 280 500 {lab=SHORT}
N 180 500 180 600 {lab=SHORT}
N 180 600 180 700 {lab=SHORT}
N 180 700 280 700 {lab=SHORT}
N 320 530 320 550 {lab=JOINM}
N 320 610 320 630 {lab=JOIN}
N 320 630 320 670 {lab=JOIN}
N 320 630 640 630 {lab=JOIN}
N 640 630 640 670 {lab=JOIN}
N 640 630 740 630 {lab=JOIN}
C {lab_pin.sym} 740 630 0 1 {name=l31 lab=JOIN}
N 280 580 260 580 {lab=RESET}
C {lab_pin.sym} 260 580 0 0 {name=l32 lab=RESET}
N 600 700 580 700 {lab=RESET}
C {lab_pin.sym} 580 700 0 0 {name=l33 lab=RESET}
N 320 730 320 750 {lab=VSS}
N 640 730 640 750 {lab=VSS}
N 320 500 420 500 {lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l34 lab=VDD}
N 320 580 420 580 {lab=VDD}
C {lab_pin.sym} 420 580 0 1 {name=l35 lab=VDD}
N 320 700 420 700 {lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l36 lab=VSS}
N 640 700 740 700 {lab=VSS}
C {lab_pin.sym} 740 700 0 1 {name=l37 lab=VSS}
