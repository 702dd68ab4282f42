# ============================================================================
# amplifier.py  slice, gm1, cmfb1, gm2, cmfb2 and bias cells
# ============================================================================
import os

from schematic import cap, mos, res, section, symbol_positions, write

SCRIPT = os.path.basename(__file__)
NMOS, PMOS = "nfet_01v8", "pfet_01v8"
NMOS_LVT, PMOS_LVT = "nfet_01v8_lvt", "pfet_01v8_lvt"


def inverter(tag, a, y):
    return [mos("MP" + tag, PMOS, 0.84, 0.15, y, a, "VDD", "VDD"),
            mos("MN" + tag, NMOS, 0.42, 0.15, y, a, "VSS", "VSS")]


def tgate(tag, a, b, on, on_bar, wn=0.42, wp=0.42, l=0.15):
    return [mos("MN" + tag, NMOS, wn, l, a, on, b, "VSS"),
            mos("MP" + tag, PMOS, wp, l, a, on_bar, b, "VDD")]


# ----------------------------------------------------------------------------
# slice
# ----------------------------------------------------------------------------
SLICE_PINS = [("VDD", "inout"), ("VSS", "inout"), ("VGP", "in"), ("VGN", "in"), ("O1P", "inout"),
              ("O1N", "inout"), ("EN", "in"), ("FLP", "in"), ("VBP", "in"), ("VBPC", "in"),
              ("VBNC", "in"), ("VCMFB1", "in"), ("VCM", "in")]


def half(s):
    gate, output = "gate" + s, "out" + s
    return [
        mos("MPI" + s, PMOS_LVT, 20, 1,  "pdrain" + s, gate, "ptail", "VDD", "weak inversion, gm/Id 18"),
        mos("MPC" + s, PMOS,     4, 0.5, output, "pcasc", "pdrain" + s, "VDD"),
        mos("MNC" + s, NMOS,     2, 0.5, output, "ncasc", "ndrain" + s, "VSS"),
        mos("MNI" + s, NMOS_LVT, 10, 2,  "ndrain" + s, gate, "ntail", "VSS", "weak inversion, gm/Id 24"),
    ]


def slice_cell():
    sections = [
        section("Control inverters", inverter("ENB", "EN", "ENB") + inverter("FLB", "FLP", "FLPB")),
        section("Input flip", [
            mos("MSA0", PMOS_LVT, 0.42, 0.35, "VGP", "FLP",  "gateA", "VCM", "well at VCM, junctions at zero bias"),
            mos("MSA1", PMOS_LVT, 0.42, 0.35, "VGN", "FLPB", "gateA", "VCM"),
            mos("MSB0", PMOS_LVT, 0.42, 0.35, "VGN", "FLP",  "gateB", "VCM"),
            mos("MSB1", PMOS_LVT, 0.42, 0.35, "VGP", "FLPB", "gateB", "VCM")]),
        section("Tails", [
            mos("MPT", PMOS, 4, 4, "ptail", "VBP",    "VDD", "VDD", "1 uA, four units of MP1 in bias", 4),
            mos("MNT", NMOS, 1, 1, "ntail", "VCMFB1", "VSS", "VSS", "1 uA, eight units, short for a fast CM loop", 8)]),
        section("Inverter A", half("A")),
        section("Inverter B", half("B")),
        section("Cascode enable", tgate("EP", "VBPC", "pcasc", "EN", "ENB")
                + tgate("EN", "VBNC", "ncasc", "EN", "ENB") + [
            mos("MPOFF", PMOS, 0.42, 0.15, "pcasc", "EN",  "VDD", "VDD", "cascodes off when disabled"),
            mos("MNOFF", NMOS, 0.42, 0.15, "ncasc", "ENB", "VSS", "VSS")]),
        section("Output flip", tgate("OA0", "outA", "O1P", "FLPB", "FLP") + tgate("OA1", "outA", "O1N", "FLP", "FLPB")
                + tgate("OB0", "outB", "O1N", "FLPB", "FLP") + tgate("OB1", "outB", "O1P", "FLP", "FLPB")),
    ]
    write("slice", "one inverter-based transconductor slice", SCRIPT, SLICE_PINS, sections)


# ----------------------------------------------------------------------------
# gm1
# ----------------------------------------------------------------------------
GM1_PINS = ([("VDD", "inout"), ("VSS", "inout"), ("VGP", "in"), ("VGN", "in"), ("O1P", "inout"), ("O1N", "inout")]
            + [("EN%d" % k, "in") for k in range(8)] + [("FLP%d" % k, "in") for k in range(8)]
            + [("VBP", "in"), ("VBPC", "in"), ("VBNC", "in"), ("VCMFB1", "in"), ("VCM", "in")])


def gm1_cell():
    positions = symbol_positions(SLICE_PINS)
    instances = []
    for k in range(8):
        connections = {name: name for name, direction in SLICE_PINS}
        connections["EN"], connections["FLP"] = "EN%d" % k, "FLP%d" % k
        instances.append(("slice.sym", "XS%d" % k, connections, positions))
    write("gm1", "eight-slice first stage", SCRIPT, GM1_PINS, [], instances)


# ----------------------------------------------------------------------------
# cmfb1 and cmfb2
# ----------------------------------------------------------------------------
CMFB1_PINS = [("VDD", "inout"), ("VSS", "inout"), ("O1P", "in"), ("O1N", "in"), ("VCMREF1", "in"),
              ("VCMFB1", "out"), ("VBN", "in")]
CMFB2_PINS = [("VDD", "inout"), ("VSS", "inout"), ("OUTP", "in"), ("OUTN", "in"), ("VCM", "in"),
              ("VCMFB2", "out"), ("VBN", "in")]


def cmfb_cell(cell, description, pins, inp, inn, reference, output, diode_w, diode_l, diode_mult, compensation):
    sections = [
        section("Tail bias", [
            mos("MNB",  NMOS, 1, 4, "pbias", "VBN",   "VSS", "VSS", "1/8 of IBIAS"),
            mos("MPB",  PMOS, 4, 4, "pbias", "pbias", "VDD", "VDD"),
            mos("MPT1", PMOS, 4, 4, "tail1", "pbias", "VDD", "VDD", "", 2),
            mos("MPT2", PMOS, 4, 4, "tail2", "pbias", "VDD", "VDD", "", 2)]),
        section("Common-mode sense pairs", [
            mos("MP1S", PMOS_LVT, 2, 1, "VSS",  inp,       "tail1", "VDD", "weak inversion"),
            mos("MP1R", PMOS_LVT, 2, 1, output, reference, "tail1", "VDD"),
            mos("MP2S", PMOS_LVT, 2, 1, "VSS",  inn,       "tail2", "VDD"),
            mos("MP2R", PMOS_LVT, 2, 1, output, reference, "tail2", "VDD"),
            mos("MND",  NMOS, diode_w, diode_l, output, output, "VSS", "VSS",
                "mirror master of the tails", diode_mult)]),
    ]
    if compensation:
        sections.append(section("Common-mode compensation", [
            cap("CCP", 42, 42, inp, "VSS", 1, "3.5 pF, holds the margin with Cm out and with Cm bootstrapped"),
            cap("CCN", 42, 42, inn, "VSS", 1)]))
    write(cell, description, SCRIPT, pins, sections)


# ----------------------------------------------------------------------------
# gm2
# ----------------------------------------------------------------------------
GM2_PINS = [("VDD", "inout"), ("VSS", "inout"), ("I2P", "in"), ("I2N", "in"), ("OUTP", "out"), ("OUTN", "out"),
            ("TRIM", "in"), ("EQ", "in"), ("VBN2", "in"), ("VCMFB2", "in")]


def gm2_cell():
    sections = [
        section("Control inverters", inverter("TRB", "TRIM", "TRIMB") + inverter("EQB", "EQ", "EQB")),
        section("Tail bias", [
            mos("MNB", NMOS, 1, 4, "pbias", "VBN2",  "VSS", "VSS", "1/4 of IBIAS", 2),
            mos("MPB", PMOS, 4, 4, "pbias", "pbias", "VDD", "VDD"),
            mos("MPT", PMOS, 4, 4, "tail",  "pbias", "VDD", "VDD", "4 uA, 16 units", 16)]),
        section("Input pair and loads", [
            mos("MPA",  PMOS_LVT, 60, 1, "OUTN", "I2P",    "tail", "VDD", "weak inversion, gm/Id 17"),
            mos("MPB2", PMOS_LVT, 60, 1, "OUTP", "I2N",    "tail", "VDD"),
            mos("MNLA", NMOS,     1, 2,  "OUTN", "VCMFB2", "VSS",  "VSS", "8 units of the cmfb2 diode", 8),
            mos("MNLB", NMOS,     1, 2,  "OUTP", "VCMFB2", "VSS",  "VSS", "", 8)]),
        section("Miller capacitors", [
            cap("CMA", 30, 30, "I2P", "millerA", 22, "40 pF, I2P to OUTN"),
            cap("CMB", 30, 30, "I2N", "millerB", 22, "40 pF, I2N to OUTP")]
            + tgate("MA", "millerA", "OUTN", "TRIMB", "TRIM", 2, 4, 0.15)
            + tgate("MB", "millerB", "OUTP", "TRIMB", "TRIM", 2, 4, 0.15)),
        section("Equalizer", tgate("EQ", "I2P", "I2N", "EQ", "EQB", 1, 1, 0.15)),
    ]
    write("gm2", "Miller second stage", SCRIPT, GM2_PINS, sections)


# ----------------------------------------------------------------------------
# bias
# ----------------------------------------------------------------------------
BIAS_PINS = [("VDD", "inout"), ("VSS", "inout"), ("IBIAS", "inout"), ("VBP", "out"), ("VBPC", "out"),
             ("VBNC", "out"), ("VBN", "out"), ("VBN2", "out"), ("VCM", "out"), ("VCMREF1", "out")]


def bias_cell():
    sections = [
        section("Input mirror", [
            mos("MN0", NMOS, 1, 4, "IBIAS", "IBIAS", "VSS", "VSS", "IBIAS diode, eight units", 8),
            mos("MN1", NMOS, 1, 4, "VBP",   "IBIAS", "VSS", "VSS", "", 2),
            mos("MP1", PMOS, 4, 4, "VBP",   "VBP",   "VDD", "VDD", "one finger of a slice tail"),
            res("RBN",  0.35, 20, "IBIAS", "VBN",  "VSS", "isolates VBN from VBN2"),
            res("RBN2", 0.35, 20, "IBIAS", "VBN2", "VSS")]),
        section("NMOS cascode bias", [
            mos("MN2",  NMOS,     1, 4,    "nrep", "IBIAS", "VSS",  "VSS", "", 2),
            mos("MNF",  NMOS_LVT, 5, 2,    "VDD",  "VCM",   "nrep", "VSS", "slice input at half density"),
            mos("MP2",  PMOS,     4, 8,    "VBNC", "VBP",   "VDD",  "VDD", "about half a finger"),
            mos("MNCR", NMOS,     0.42, 8, "VBNC", "VBNC",  "nrep", "VSS", "20x cascode density")]),
        section("PMOS cascode bias", [
            mos("MP3",  PMOS,     4, 4,      "prep", "VBP",   "VDD",  "VDD"),
            mos("MPF",  PMOS_LVT, 10, 1,     "VSS",  "VCM",   "prep", "VDD", "slice input at half density"),
            mos("MPCR", PMOS,     0.42, 3.4, "VBPC", "VBPC",  "prep", "VDD", "16x cascode density"),
            mos("MN3",  NMOS,     1, 4,      "VBPC", "IBIAS", "VSS",  "VSS")]),
        section("Mid-supply references", [
            mos("MV1", PMOS_LVT, 0.42, 20, "VCM",     "VCM",     "VDD",     "VDD",     "own well, VDD/2 by symmetry"),
            mos("MV2", PMOS_LVT, 0.42, 20, "VSS",     "VSS",     "VCM",     "VCM",     "own well"),
            mos("MR1", PMOS_LVT, 0.42, 20, "VCMREF1", "VCMREF1", "VDD",     "VDD",     "own well"),
            mos("MR2", PMOS_LVT, 0.42, 20, "VSS",     "VSS",     "VCMREF1", "VCMREF1", "own well")]),
    ]
    write("bias", "bias currents, cascode gates and mid-supply", SCRIPT, BIAS_PINS, sections)


if __name__ == "__main__":
    slice_cell()
    gm1_cell()
    gm2_cell()
    bias_cell()
    cmfb_cell("cmfb1", "first-stage common-mode loop", CMFB1_PINS,
              "O1P", "O1N", "VCMREF1", "VCMFB1", 1, 1, 2, True)
    cmfb_cell("cmfb2", "output common-mode loop", CMFB2_PINS,
              "OUTP", "OUTN", "VCM", "VCMFB2", 1, 2, 1, False)
