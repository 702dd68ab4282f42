* ============================================================================
* ccia.spice  analog core with wire-load estimates
* ============================================================================

* ----------------------------------------------------------------------------
* Core with its loops brought out
* ----------------------------------------------------------------------------
* Each feedback loop passes through a pair of ports here (driver, load), which
* ccia joins. The stability bench opens them to insert its loop-gain probes.
*   OUTP/OUTN    gm2 outputs         FOP/FON      inputs of the feedback chopper
*   VCMFB1D      cmfb1 output        VCMFB1L      gm1 tail gates
*   VCMFB2D      cmfb2 output        VCMFB2L      gm2 load gates
.subckt ccia_core VDD VSS INP INN OUTP OUTN FOP FON IBIAS CHOP_CLK TRIM EQ RESET
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7
+ VCMFB1D VCMFB1L VCMFB2D VCMFB2L

* bias
xbias   VDD VSS IBIAS vbp vbpc vbnc vbn vbn2 vcm vcmref1 bias

* clocks
* The input and feedback choppers open during RESET, so that the reset switches
* do not fight the source or gm2. The output chopper keeps gm2 on its inputs.
xclkin  VDD VSS CHOP_CLK TRIM RESET ph1i ph1bi ph2i ph2bi clkgen
xclk    VDD VSS CHOP_CLK TRIM VSS ph1 ph1b ph2 ph2b clkgen

* input chopper and capacitor network
* The core inverts from vg to the outputs, so INP is taken to the VGN side and
* the gain from the pins is non-inverting.
xchin   INN INP cip cin ph1i ph1bi ph2i ph2bi VDD VSS chopper
xcap    cip cin fbp fbn vgp vgn vcm TRIM RESET VDD VSS capnet

* first stage
xgm1    VDD VSS vgp vgn o1p o1n EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7 vbp vbpc vbnc VCMFB1L vcm gm1
xcmfb1  VDD VSS o1p o1n vcmref1 VCMFB1D vbn cmfb1

* output chopper and second stage
xchout  o1p o1n i2p i2n ph1 ph1b ph2 ph2b VDD VSS chopper
xgm2    VDD VSS i2p i2n OUTP OUTN TRIM EQ vbn2 VCMFB2L gm2
xcmfb2  VDD VSS OUTP OUTN vcm VCMFB2D vbn cmfb2

* feedback chopper
xchfb   FOP FON fbp fbn ph1i ph1bi ph2i ph2bi VDD VSS chopper

* ----------------------------------------------------------------------------
* Wire loads before layout
* ----------------------------------------------------------------------------
* gm1 is drawn, and its extracted netlist carries its own wiring

* cmfb1
cw_cmfb1   VCMFB1D VSS  2f

* gm2 and cmfb2
cw_i2p     i2p     VSS  5f
cw_i2n     i2n     VSS  5f
cw_outp    OUTP    VSS  5f
cw_outn    OUTN    VSS  5f
cw_cmfb2   VCMFB2D VSS  3f

* capnet and choppers
cw_cip     cip     VSS  10f
cw_cin     cin     VSS  10f
cw_fbp     fbp     VSS  5f
cw_fbn     fbn     VSS  5f
cw_inp     INP     VSS  5f
cw_inn     INN     VSS  5f

* clkgen and bias
cw_ph1     ph1     VSS  15f
cw_ph1b    ph1b    VSS  15f
cw_ph2     ph2     VSS  15f
cw_ph2b    ph2b    VSS  15f
cw_ph1i    ph1i    VSS  15f
cw_ph1bi   ph1bi   VSS  15f
cw_ph2i    ph2i    VSS  15f
cw_ph2bi   ph2bi   VSS  15f
cw_vbp     vbp     VSS  5f
cw_vcm     vcm     VSS  10f
.ends ccia_core

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------
.subckt ccia VDD VSS INP INN OUTP OUTN IBIAS CHOP_CLK TRIM EQ RESET
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7
xcore VDD VSS INP INN OUTP OUTN OUTP OUTN IBIAS CHOP_CLK TRIM EQ RESET
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7
+ vcmfb1 vcmfb1 vcmfb2 vcmfb2 ccia_core
.ends ccia
