v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
latch.sch  clocked comparator with held output
================================================================} -560 -560 0 0 0.4 0.4 {}
T {StrongARM} -560 -420 0 0 0.4 0.4 {}
T {Set-reset latch} 680 -460 0 0 0.4 0.4 {}
T {precharge while CLK is low, W 1 settles in a few ns,
W 4 on the pair drains, so that they are up before
the cross-coupled NMOS reconnect them to setb, resetb} -520 -380 0 0 0.2 0.2 {}
T {regeneration, minimum L} -180 -300 0 0 0.2 0.2 {}
T {gates only on OUTP/OUTN,
W 8 L 0.5 for a few mV offset,
fires down to 0.6 V common mode} -420 20 0 0 0.2 0.2 {}
T {W 4, discharges the pair
in under 1 ns} 40 100 0 0 0.2 0.2 {}
T {equal inverter loads on setb and resetb
keep the held state out of the next comparison,
trip point near 0.6 V (PMOS 0.42, NMOS 1), so that
a dip during precharge neither sets nor resets} 680 -400 0 0 0.2 0.2 {}
T {setb low sets Q, resetb low clears it,
both high (precharge) hold it} 880 190 0 0 0.2 0.2 {}
T {RST forces Q low whatever the comparator does,
so the pair never rests at mid-supply} 1380 190 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 150 0 1 {name=p2 lab=VSS}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=INP}
C {ipin.sym} 560 -20 0 1 {name=p4 lab=INN}
C {ipin.sym} -560 80 0 0 {name=p5 lab=CLK}
C {ipin.sym} 1370 -250 0 0 {name=p6 lab=RST}
C {opin.sym} 1840 -30 0 0 {name=p7 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} -460 -100 0 0 {name=MPDP W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 -220 0 0 {name=MPCP W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -140 -220 0 1 {name=MPLP W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 -120 0 1 {name=MNLP W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 -20 0 0 {name=MINP W=8 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=MTAIL W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -220 0 0 {name=MPLN W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -120 0 0 {name=MNLN W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -20 0 1 {name=MINN W=8 L=0.5 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -220 0 1 {name=MPCN W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 1 {name=MPDN W=4 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -220 0 0 {name=MPSET W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -120 0 0 {name=MNSET W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -240 0 0 {name=MPQB1 W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -160 0 1 {name=MPQB2 W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 -10 0 0 {name=MNQB1 W=0.5 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -10 0 1 {name=MNQB2 W=0.5 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -220 0 0 {name=MPRES W=0.42 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -120 0 0 {name=MNRES W=1 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -250 0 0 {name=MPQ1 W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -170 0 0 {name=MPQ2 W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -90 0 0 {name=MPQ3 W=2 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 20 0 0 {name=MNQ1 W=0.5 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 20 0 0 {name=MNQ2 W=0.5 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 20 0 0 {name=MNQ3 W=0.5 L=0.15 mult=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {series PMOS W 2 for a
symmetric NOR threshold} 1480 -300 0 0 0.2 0.2 {}
N -560 -300 -440 -300 {lab=VDD}
N -440 -300 -320 -300 {lab=VDD}
N -320 -300 -160 -300 {lab=VDD}
N -160 -300 160 -300 {lab=VDD}
N 160 -300 320 -300 {lab=VDD}
N 320 -300 440 -300 {lab=VDD}
N 440 -300 760 -300 {lab=VDD}
N 760 -300 940 -300 {lab=VDD}
N 940 -300 1300 -300 {lab=VDD}
N 1300 -300 1440 -300 {lab=VDD}
N -440 -300 -440 -130 {lab=VDD}
N -320 -300 -320 -250 {lab=VDD}
N -160 -300 -160 -250 {lab=VDD}
N 160 -300 160 -250 {lab=VDD}
N 320 -300 320 -250 {lab=VDD}
N 440 -300 440 -130 {lab=VDD}
N -560 150 0 150 {lab=VSS}
N 0 150 760 150 {lab=VSS}
N 760 150 940 150 {lab=VSS}
N 940 150 1080 150 {lab=VSS}
N 1080 150 1300 150 {lab=VSS}
N 1300 150 1440 150 {lab=VSS}
N 1440 150 1580 150 {lab=VSS}
N 1580 150 1760 150 {lab=VSS}
N 0 110 0 150 {lab=VSS}
N -440 -100 -410 -100 {lab=VDD}
N -320 -220 -290 -220 {lab=VDD}
N -160 -220 -190 -220 {lab=VDD}
N -160 -120 -190 -120 {lab=VSS}
N -160 -20 -130 -20 {lab=VSS}
N 0 80 30 80 {lab=VSS}
N 160 -220 190 -220 {lab=VDD}
N 160 -120 190 -120 {lab=VSS}
N 160 -20 130 -20 {lab=VSS}
N 320 -220 290 -220 {lab=VDD}
N 440 -100 410 -100 {lab=VDD}
N -160 -190 -160 -170 {lab=setb}
N -160 -170 -160 -160 {lab=setb}
N -160 -160 -160 -150 {lab=setb}
N -320 -190 -320 -170 {lab=setb}
N -320 -170 -160 -170 {lab=setb}
N -160 -160 80 -160 {lab=setb}
N 80 -220 80 -160 {lab=setb}
N 80 -160 80 -120 {lab=setb}
N 80 -220 120 -220 {lab=setb}
N 80 -120 120 -120 {lab=setb}
N 160 -190 160 -180 {lab=resetb}
N 160 -180 160 -170 {lab=resetb}
N 160 -170 160 -150 {lab=resetb}
N 320 -190 320 -170 {lab=resetb}
N 320 -170 160 -170 {lab=resetb}
N 160 -180 -80 -180 {lab=resetb}
N -80 -220 -80 -180 {lab=resetb}
N -80 -180 -80 -120 {lab=resetb}
N -120 -220 -80 -220 {lab=resetb}
N -120 -120 -80 -120 {lab=resetb}
N -160 -90 -160 -70 {lab=#net1}
N -160 -70 -160 -50 {lab=#net1}
N -440 -70 -160 -70 {lab=#net1}
N 160 -90 160 -70 {lab=#net2}
N 160 -70 160 -50 {lab=#net2}
N 440 -70 160 -70 {lab=#net2}
N -160 10 -160 30 {lab=#net3}
N -160 30 0 30 {lab=#net3}
N 0 30 160 30 {lab=#net3}
N 160 30 160 10 {lab=#net3}
N 0 30 0 50 {lab=#net3}
N -560 -20 -200 -20 {lab=INP}
N 200 -20 560 -20 {lab=INN}
N -560 80 -40 80 {lab=CLK}
N -480 -100 -510 -100 {lab=CLK}
N -360 -220 -390 -220 {lab=CLK}
N 360 -220 390 -220 {lab=CLK}
N 480 -100 510 -100 {lab=CLK}
N 760 -300 760 -250 {lab=VDD}
N 760 -190 760 -170 {lab=#net4}
N 760 -170 760 -150 {lab=#net4}
N 760 -90 760 150 {lab=VSS}
N 760 -220 790 -220 {lab=VDD}
N 760 -120 790 -120 {lab=VSS}
N 720 -220 700 -220 {lab=setb}
N 700 -220 700 -170 {lab=setb}
N 700 -170 700 -120 {lab=setb}
N 700 -120 720 -120 {lab=setb}
N 680 -170 700 -170 {lab=setb}
N 760 -170 860 -170 {lab=#net4}
N 940 -300 940 -270 {lab=VDD}
N 940 -210 940 -190 {lab=#net5}
N 940 -130 940 -60 {lab=#net6}
N 940 -60 940 -40 {lab=#net6}
N 940 -60 1080 -60 {lab=#net6}
N 1080 -60 1080 -40 {lab=#net6}
N 940 20 940 150 {lab=VSS}
N 1080 20 1080 150 {lab=VSS}
N 940 -240 970 -240 {lab=VDD}
N 940 -160 910 -160 {lab=VDD}
N 940 -10 970 -10 {lab=VSS}
N 1080 -10 1050 -10 {lab=VSS}
N 860 -240 900 -240 {lab=#net4}
N 860 -240 860 -170 {lab=#net4}
N 860 -170 860 -10 {lab=#net4}
N 860 -10 900 -10 {lab=#net4}
N 980 -160 1140 -160 {lab=Q}
N 1140 -160 1140 -100 {lab=Q}
N 1140 -100 1140 -10 {lab=Q}
N 1140 -10 1120 -10 {lab=Q}
N 1080 -60 1180 -60 {lab=#net6}
N 1180 -60 1180 80 {lab=#net6}
N 1180 80 1360 80 {lab=#net6}
N 1360 80 1520 80 {lab=#net6}
N 1360 -90 1360 80 {lab=#net6}
N 1360 -90 1400 -90 {lab=#net6}
N 1520 80 1520 20 {lab=#net6}
N 1520 20 1540 20 {lab=#net6}
N 1300 -300 1300 -250 {lab=VDD}
N 1300 -190 1300 -170 {lab=#net7}
N 1300 -170 1300 -150 {lab=#net7}
N 1300 -90 1300 150 {lab=VSS}
N 1300 -220 1330 -220 {lab=VDD}
N 1300 -120 1330 -120 {lab=VSS}
N 1260 -220 1240 -220 {lab=resetb}
N 1240 -220 1240 -170 {lab=resetb}
N 1240 -170 1240 -120 {lab=resetb}
N 1240 -120 1260 -120 {lab=resetb}
N 1220 -170 1240 -170 {lab=resetb}
N 1300 -170 1380 -170 {lab=#net7}
N 1380 -170 1400 -170 {lab=#net7}
N 1380 -170 1380 20 {lab=#net7}
N 1380 20 1400 20 {lab=#net7}
N 1440 -300 1440 -280 {lab=VDD}
N 1440 -220 1440 -200 {lab=#net8}
N 1440 -140 1440 -120 {lab=#net9}
N 1440 -60 1440 -30 {lab=Q}
N 1440 -30 1440 -10 {lab=Q}
N 1440 -30 1580 -30 {lab=Q}
N 1580 -30 1580 -10 {lab=Q}
N 1580 -30 1760 -30 {lab=Q}
N 1760 -30 1760 -10 {lab=Q}
N 1760 -30 1840 -30 {lab=Q}
N 1440 50 1440 150 {lab=VSS}
N 1580 50 1580 150 {lab=VSS}
N 1760 50 1760 150 {lab=VSS}
N 1440 -250 1470 -250 {lab=VDD}
N 1440 -170 1470 -170 {lab=VDD}
N 1440 -90 1470 -90 {lab=VDD}
N 1440 20 1470 20 {lab=VSS}
N 1580 20 1610 20 {lab=VSS}
N 1760 20 1790 20 {lab=VSS}
N 1370 -250 1400 -250 {lab=RST}
N 1720 20 1690 20 {lab=RST}
C {lab_pin.sym} -410 -100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -290 -220 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -190 -220 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -190 -120 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -130 -20 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 30 80 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 190 -220 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 190 -120 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 130 -20 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 290 -220 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 410 -100 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -320 -170 0 0 {name=l12 lab=setb}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=resetb}
C {lab_pin.sym} -510 -100 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} -390 -220 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 390 -220 0 1 {name=l16 lab=CLK}
C {lab_pin.sym} 510 -100 0 1 {name=l17 lab=CLK}
C {lab_pin.sym} 790 -220 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 790 -120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 680 -170 0 0 {name=l20 lab=setb}
C {lab_pin.sym} 970 -240 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 910 -160 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 970 -10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1050 -10 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1140 -100 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 1330 -220 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1330 -120 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -170 0 0 {name=l28 lab=resetb}
C {lab_pin.sym} 1470 -250 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1470 -170 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1470 -90 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1470 20 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1610 20 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1790 20 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1690 20 0 0 {name=l35 lab=RST}
