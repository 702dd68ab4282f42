v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
gm1.sch  eight-slice first stage
================================================================} -300 -260 0 0 0.3 0.3 {}
T {Each slice is its own instance, so that each draws its own mismatch.
Slice 0 shows the port wiring, the others carry the port names.} -300 -170 0 0 0.25 0.25 {}

C {slice.sym} 0 0 0 0 {name=XS0}
N -150 0 -260 0 {lab=VDD}
C {iopin.sym} -260 0 0 1 {name=p1 lab=VDD}
N -150 20 -260 20 {lab=VSS}
C {iopin.sym} -260 20 0 1 {name=p2 lab=VSS}
N -150 40 -260 40 {lab=VGP}
C {ipin.sym} -260 40 0 0 {name=p3 lab=VGP}
N -150 60 -260 60 {lab=VGN}
C {ipin.sym} -260 60 0 0 {name=p4 lab=VGN}
N -150 80 -260 80 {lab=O1P}
C {iopin.sym} -260 80 0 1 {name=p5 lab=O1P}
N -150 100 -260 100 {lab=O1N}
C {iopin.sym} -260 100 0 1 {name=p6 lab=O1N}
N -150 120 -260 120 {lab=EN0}
C {ipin.sym} -260 120 0 0 {name=p7 lab=EN0}
N -150 140 -260 140 {lab=FLP0}
C {ipin.sym} -260 140 0 0 {name=p15 lab=FLP0}
N -150 160 -260 160 {lab=VBP}
C {ipin.sym} -260 160 0 0 {name=p23 lab=VBP}
N -150 180 -260 180 {lab=VBPC}
C {ipin.sym} -260 180 0 0 {name=p24 lab=VBPC}
N -150 200 -260 200 {lab=VBNC}
C {ipin.sym} -260 200 0 0 {name=p25 lab=VBNC}
N -150 220 -260 220 {lab=VCMFB1}
C {ipin.sym} -260 220 0 0 {name=p26 lab=VCMFB1}
N -150 240 -260 240 {lab=VCM}
C {ipin.sym} -260 240 0 0 {name=p27 lab=VCM}

C {slice.sym} 600 0 0 0 {name=XS1}
N 450 0 410 0 {lab=VDD}
C {lab_pin.sym} 410 0 0 0 {name=l1 lab=VDD}
N 450 20 410 20 {lab=VSS}
C {lab_pin.sym} 410 20 0 0 {name=l2 lab=VSS}
N 450 40 410 40 {lab=VGP}
C {lab_pin.sym} 410 40 0 0 {name=l3 lab=VGP}
N 450 60 410 60 {lab=VGN}
C {lab_pin.sym} 410 60 0 0 {name=l4 lab=VGN}
N 450 80 410 80 {lab=O1P}
C {lab_pin.sym} 410 80 0 0 {name=l5 lab=O1P}
N 450 100 410 100 {lab=O1N}
C {lab_pin.sym} 410 100 0 0 {name=l6 lab=O1N}
N 450 120 410 120 {lab=EN1}
C {ipin.sym} 410 120 0 0 {name=p8 lab=EN1}
N 450 140 410 140 {lab=FLP1}
C {ipin.sym} 410 140 0 0 {name=p16 lab=FLP1}
N 450 160 410 160 {lab=VBP}
C {lab_pin.sym} 410 160 0 0 {name=l7 lab=VBP}
N 450 180 410 180 {lab=VBPC}
C {lab_pin.sym} 410 180 0 0 {name=l8 lab=VBPC}
N 450 200 410 200 {lab=VBNC}
C {lab_pin.sym} 410 200 0 0 {name=l9 lab=VBNC}
N 450 220 410 220 {lab=VCMFB1}
C {lab_pin.sym} 410 220 0 0 {name=l10 lab=VCMFB1}
N 450 240 410 240 {lab=VCM}
C {lab_pin.sym} 410 240 0 0 {name=l11 lab=VCM}

C {slice.sym} 1200 0 0 0 {name=XS2}
N 1050 0 1010 0 {lab=VDD}
C {lab_pin.sym} 1010 0 0 0 {name=l12 lab=VDD}
N 1050 20 1010 20 {lab=VSS}
C {lab_pin.sym} 1010 20 0 0 {name=l13 lab=VSS}
N 1050 40 1010 40 {lab=VGP}
C {lab_pin.sym} 1010 40 0 0 {name=l14 lab=VGP}
N 1050 60 1010 60 {lab=VGN}
C {lab_pin.sym} 1010 60 0 0 {name=l15 lab=VGN}
N 1050 80 1010 80 {lab=O1P}
C {lab_pin.sym} 1010 80 0 0 {name=l16 lab=O1P}
N 1050 100 1010 100 {lab=O1N}
C {lab_pin.sym} 1010 100 0 0 {name=l17 lab=O1N}
N 1050 120 1010 120 {lab=EN2}
C {ipin.sym} 1010 120 0 0 {name=p9 lab=EN2}
N 1050 140 1010 140 {lab=FLP2}
C {ipin.sym} 1010 140 0 0 {name=p17 lab=FLP2}
N 1050 160 1010 160 {lab=VBP}
C {lab_pin.sym} 1010 160 0 0 {name=l18 lab=VBP}
N 1050 180 1010 180 {lab=VBPC}
C {lab_pin.sym} 1010 180 0 0 {name=l19 lab=VBPC}
N 1050 200 1010 200 {lab=VBNC}
C {lab_pin.sym} 1010 200 0 0 {name=l20 lab=VBNC}
N 1050 220 1010 220 {lab=VCMFB1}
C {lab_pin.sym} 1010 220 0 0 {name=l21 lab=VCMFB1}
N 1050 240 1010 240 {lab=VCM}
C {lab_pin.sym} 1010 240 0 0 {name=l22 lab=VCM}

C {slice.sym} 1800 0 0 0 {name=XS3}
N 1650 0 1610 0 {lab=VDD}
C {lab_pin.sym} 1610 0 0 0 {name=l23 lab=VDD}
N 1650 20 1610 20 {lab=VSS}
C {lab_pin.sym} 1610 20 0 0 {name=l24 lab=VSS}
N 1650 40 1610 40 {lab=VGP}
C {lab_pin.sym} 1610 40 0 0 {name=l25 lab=VGP}
N 1650 60 1610 60 {lab=VGN}
C {lab_pin.sym} 1610 60 0 0 {name=l26 lab=VGN}
N 1650 80 1610 80 {lab=O1P}
C {lab_pin.sym} 1610 80 0 0 {name=l27 lab=O1P}
N 1650 100 1610 100 {lab=O1N}
C {lab_pin.sym} 1610 100 0 0 {name=l28 lab=O1N}
N 1650 120 1610 120 {lab=EN3}
C {ipin.sym} 1610 120 0 0 {name=p10 lab=EN3}
N 1650 140 1610 140 {lab=FLP3}
C {ipin.sym} 1610 140 0 0 {name=p18 lab=FLP3}
N 1650 160 1610 160 {lab=VBP}
C {lab_pin.sym} 1610 160 0 0 {name=l29 lab=VBP}
N 1650 180 1610 180 {lab=VBPC}
C {lab_pin.sym} 1610 180 0 0 {name=l30 lab=VBPC}
N 1650 200 1610 200 {lab=VBNC}
C {lab_pin.sym} 1610 200 0 0 {name=l31 lab=VBNC}
N 1650 220 1610 220 {lab=VCMFB1}
C {lab_pin.sym} 1610 220 0 0 {name=l32 lab=VCMFB1}
N 1650 240 1610 240 {lab=VCM}
C {lab_pin.sym} 1610 240 0 0 {name=l33 lab=VCM}

C {slice.sym} 0 450 0 0 {name=XS4}
N -150 450 -190 450 {lab=VDD}
C {lab_pin.sym} -190 450 0 0 {name=l34 lab=VDD}
N -150 470 -190 470 {lab=VSS}
C {lab_pin.sym} -190 470 0 0 {name=l35 lab=VSS}
N -150 490 -190 490 {lab=VGP}
C {lab_pin.sym} -190 490 0 0 {name=l36 lab=VGP}
N -150 510 -190 510 {lab=VGN}
C {lab_pin.sym} -190 510 0 0 {name=l37 lab=VGN}
N -150 530 -190 530 {lab=O1P}
C {lab_pin.sym} -190 530 0 0 {name=l38 lab=O1P}
N -150 550 -190 550 {lab=O1N}
C {lab_pin.sym} -190 550 0 0 {name=l39 lab=O1N}
N -150 570 -190 570 {lab=EN4}
C {ipin.sym} -190 570 0 0 {name=p11 lab=EN4}
N -150 590 -190 590 {lab=FLP4}
C {ipin.sym} -190 590 0 0 {name=p19 lab=FLP4}
N -150 610 -190 610 {lab=VBP}
C {lab_pin.sym} -190 610 0 0 {name=l40 lab=VBP}
N -150 630 -190 630 {lab=VBPC}
C {lab_pin.sym} -190 630 0 0 {name=l41 lab=VBPC}
N -150 650 -190 650 {lab=VBNC}
C {lab_pin.sym} -190 650 0 0 {name=l42 lab=VBNC}
N -150 670 -190 670 {lab=VCMFB1}
C {lab_pin.sym} -190 670 0 0 {name=l43 lab=VCMFB1}
N -150 690 -190 690 {lab=VCM}
C {lab_pin.sym} -190 690 0 0 {name=l44 lab=VCM}

C {slice.sym} 600 450 0 0 {name=XS5}
N 450 450 410 450 {lab=VDD}
C {lab_pin.sym} 410 450 0 0 {name=l45 lab=VDD}
N 450 470 410 470 {lab=VSS}
C {lab_pin.sym} 410 470 0 0 {name=l46 lab=VSS}
N 450 490 410 490 {lab=VGP}
C {lab_pin.sym} 410 490 0 0 {name=l47 lab=VGP}
N 450 510 410 510 {lab=VGN}
C {lab_pin.sym} 410 510 0 0 {name=l48 lab=VGN}
N 450 530 410 530 {lab=O1P}
C {lab_pin.sym} 410 530 0 0 {name=l49 lab=O1P}
N 450 550 410 550 {lab=O1N}
C {lab_pin.sym} 410 550 0 0 {name=l50 lab=O1N}
N 450 570 410 570 {lab=EN5}
C {ipin.sym} 410 570 0 0 {name=p12 lab=EN5}
N 450 590 410 590 {lab=FLP5}
C {ipin.sym} 410 590 0 0 {name=p20 lab=FLP5}
N 450 610 410 610 {lab=VBP}
C {lab_pin.sym} 410 610 0 0 {name=l51 lab=VBP}
N 450 630 410 630 {lab=VBPC}
C {lab_pin.sym} 410 630 0 0 {name=l52 lab=VBPC}
N 450 650 410 650 {lab=VBNC}
C {lab_pin.sym} 410 650 0 0 {name=l53 lab=VBNC}
N 450 670 410 670 {lab=VCMFB1}
C {lab_pin.sym} 410 670 0 0 {name=l54 lab=VCMFB1}
N 450 690 410 690 {lab=VCM}
C {lab_pin.sym} 410 690 0 0 {name=l55 lab=VCM}

C {slice.sym} 1200 450 0 0 {name=XS6}
N 1050 450 1010 450 {lab=VDD}
C {lab_pin.sym} 1010 450 0 0 {name=l56 lab=VDD}
N 1050 470 1010 470 {lab=VSS}
C {lab_pin.sym} 1010 470 0 0 {name=l57 lab=VSS}
N 1050 490 1010 490 {lab=VGP}
C {lab_pin.sym} 1010 490 0 0 {name=l58 lab=VGP}
N 1050 510 1010 510 {lab=VGN}
C {lab_pin.sym} 1010 510 0 0 {name=l59 lab=VGN}
N 1050 530 1010 530 {lab=O1P}
C {lab_pin.sym} 1010 530 0 0 {name=l60 lab=O1P}
N 1050 550 1010 550 {lab=O1N}
C {lab_pin.sym} 1010 550 0 0 {name=l61 lab=O1N}
N 1050 570 1010 570 {lab=EN6}
C {ipin.sym} 1010 570 0 0 {name=p13 lab=EN6}
N 1050 590 1010 590 {lab=FLP6}
C {ipin.sym} 1010 590 0 0 {name=p21 lab=FLP6}
N 1050 610 1010 610 {lab=VBP}
C {lab_pin.sym} 1010 610 0 0 {name=l62 lab=VBP}
N 1050 630 1010 630 {lab=VBPC}
C {lab_pin.sym} 1010 630 0 0 {name=l63 lab=VBPC}
N 1050 650 1010 650 {lab=VBNC}
C {lab_pin.sym} 1010 650 0 0 {name=l64 lab=VBNC}
N 1050 670 1010 670 {lab=VCMFB1}
C {lab_pin.sym} 1010 670 0 0 {name=l65 lab=VCMFB1}
N 1050 690 1010 690 {lab=VCM}
C {lab_pin.sym} 1010 690 0 0 {name=l66 lab=VCM}

C {slice.sym} 1800 450 0 0 {name=XS7}
N 1650 450 1610 450 {lab=VDD}
C {lab_pin.sym} 1610 450 0 0 {name=l67 lab=VDD}
N 1650 470 1610 470 {lab=VSS}
C {lab_pin.sym} 1610 470 0 0 {name=l68 lab=VSS}
N 1650 490 1610 490 {lab=VGP}
C {lab_pin.sym} 1610 490 0 0 {name=l69 lab=VGP}
N 1650 510 1610 510 {lab=VGN}
C {lab_pin.sym} 1610 510 0 0 {name=l70 lab=VGN}
N 1650 530 1610 530 {lab=O1P}
C {lab_pin.sym} 1610 530 0 0 {name=l71 lab=O1P}
N 1650 550 1610 550 {lab=O1N}
C {lab_pin.sym} 1610 550 0 0 {name=l72 lab=O1N}
N 1650 570 1610 570 {lab=EN7}
C {ipin.sym} 1610 570 0 0 {name=p14 lab=EN7}
N 1650 590 1610 590 {lab=FLP7}
C {ipin.sym} 1610 590 0 0 {name=p22 lab=FLP7}
N 1650 610 1610 610 {lab=VBP}
C {lab_pin.sym} 1610 610 0 0 {name=l73 lab=VBP}
N 1650 630 1610 630 {lab=VBPC}
C {lab_pin.sym} 1610 630 0 0 {name=l74 lab=VBPC}
N 1650 650 1610 650 {lab=VBNC}
C {lab_pin.sym} 1610 650 0 0 {name=l75 lab=VBNC}
N 1650 670 1610 670 {lab=VCMFB1}
C {lab_pin.sym} 1610 670 0 0 {name=l76 lab=VCMFB1}
N 1650 690 1610 690 {lab=VCM}
C {lab_pin.sym} 1610 690 0 0 {name=l77 lab=VCM}
