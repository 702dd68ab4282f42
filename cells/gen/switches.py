# ============================================================================
# switches.py  chopper, capnet and clkgen cells
# ============================================================================
import os

from schematic import cap, mos, section, write

SCRIPT = os.path.basename(__file__)
NMOS, PMOS = "nfet_01v8", "pfet_01v8"
NMOS_LVT, PMOS_LVT = "nfet_01v8_lvt", "pfet_01v8_lvt"


# ----------------------------------------------------------------------------
# chopper
# ----------------------------------------------------------------------------
CHOPPER_PINS = [("AP", "inout"), ("AN", "inout"), ("BP", "inout"), ("BN", "inout"),
                ("PH1", "in"), ("PH1B", "in"), ("PH2", "in"), ("PH2B", "in"),
                ("VDD", "inout"), ("VSS", "inout")]


def chopper(wn, wp):
    notes = {"MN1": "lvt, both halves conduct at VDD/2, 1.62 V, -40 C",
             "MP1": "W 4, under 6k at ss -40 C for CHin on 10 pF"}
    gates = [("1", "AP", "BP", "PH1", "PH1B"), ("2", "AN", "BN", "PH1", "PH1B"),
             ("3", "AP", "BN", "PH2", "PH2B"), ("4", "AN", "BP", "PH2", "PH2B")]
    devices = []
    for k, a, b, phase, phase_bar in gates:
        devices += [mos("MN" + k, NMOS_LVT, wn, 0.15, b, phase,     a, "VSS", notes.get("MN" + k, "")),
                    mos("MP" + k, PMOS_LVT, wp, 0.35, b, phase_bar, a, "VDD", notes.get("MP" + k, ""))]
    write("chopper", "cross-coupled transmission-gate chopper", SCRIPT, CHOPPER_PINS,
          [section("Transmission gates", devices)], right=["PH1", "PH1B", "PH2", "PH2B"])


# ----------------------------------------------------------------------------
# capnet
# ----------------------------------------------------------------------------
CAPNET_PINS = [("CIP", "inout"), ("CIN", "inout"), ("FBP", "inout"), ("FBN", "inout"),
               ("VGP", "inout"), ("VGN", "inout"), ("VCM", "inout"), ("SHORT", "in"),
               ("RESET", "in"), ("VDD", "inout"), ("VSS", "inout")]
CAPNET_NOTE = ("Every junction on VGP and VGN sits in an n-well at VCM or at the pseudo-resistor midpoint, "
               "so it is held near zero bias and leaks no net current at 125 C.")


def capnet(unit, pseudo_length):
    capacitors = [
        cap("CINP[99:0]", unit, unit, "VGP", "CIP", 1, "unit cell, 102 fF"),
        cap("CINN[99:0]", unit, unit, "VGN", "CIN", 1),
        cap("CFBP",       unit, unit, "VGP", "FBP", 1, "bottom plate on the driven side"),
        cap("CFBN",       unit, unit, "VGN", "FBN", 1)]

    pseudo = []
    for s in "PN":
        first = s == "P"
        pseudo += [mos("MR%s1" % s, PMOS, 0.42, pseudo_length, "VG" + s, "VG" + s, "XR" + s, "XR" + s,
                       "back to back, shared well at the midpoint" if first else ""),
                   mos("MR%s2" % s, PMOS, 0.42, pseudo_length, "FB" + s, "FB" + s, "XR" + s, "XR" + s,
                       "L 1, gate area adds to Cfb" if first else "")]

    short = [
        mos("MSP", PMOS_LVT, 0.42, 0.35, "VGP", "JOIN",   "VGM", "VCM", "minimum junctions, n-well at VCM"),
        mos("MSN", PMOS_LVT, 0.42, 0.35, "VGN", "JOIN",   "VGM", "VCM"),
        mos("MSC", PMOS_LVT, 0.42, 0.35, "VGM", "RESETB", "VCM", "VCM")]

    reset = []
    for node in ("FBP", "FBN", "CIP", "CIN"):
        first = node == "FBP"
        reset += [mos("MRN" + node, NMOS_LVT, 1, 0.15, node, "RESET",  "VCM", "VSS",
                      "driven nodes, plain transmission gates" if first else ""),
                  mos("MRP" + node, PMOS_LVT, 1, 0.35, node, "RESETB", "VCM", "VDD")]

    control = [
        mos("MIP",  PMOS, 0.42, 0.15, "RESETB", "RESET", "VDD",   "VDD"),
        mos("MIN",  NMOS, 0.42, 0.15, "RESETB", "RESET", "VSS",   "VSS"),
        mos("MJP1", PMOS, 0.42, 0.15, "JOINM",  "SHORT", "VDD",   "VDD", "JOIN low on SHORT or RESET"),
        mos("MJP2", PMOS, 0.42, 0.15, "JOIN",   "RESET", "JOINM", "VDD"),
        mos("MJN1", NMOS, 0.42, 0.15, "JOIN",   "SHORT", "VSS",   "VSS"),
        mos("MJN2", NMOS, 0.42, 0.15, "JOIN",   "RESET", "VSS",   "VSS")]

    sections = [section("Input and feedback capacitors", capacitors),
                section("Pseudo-resistors", pseudo),
                section("VG short and reset", short),
                section("Reset of the driven plates", reset),
                section("Control complements", control)]
    write("capnet", "input and feedback capacitors with pseudo-resistors", SCRIPT, CAPNET_PINS, sections,
          note=CAPNET_NOTE, right=["SHORT", "RESET"])


# ----------------------------------------------------------------------------
# clkgen
# ----------------------------------------------------------------------------
CLKGEN_PINS = [("VDD", "inout"), ("VSS", "inout"), ("CLK", "in"), ("HALT", "in"), ("OPEN", "in"),
               ("PH1", "out"), ("PH1B", "out"), ("PH2", "out"), ("PH2B", "out")]


def inverter(tag, a, y, wn=0.42, wp=0.42, l=0.15, note=""):
    return [mos("MPI" + tag, PMOS, wp, l, y, a, "VDD", "VDD", note),
            mos("MNI" + tag, NMOS, wn, l, y, a, "VSS", "VSS")]


def clkgen(delay_length):
    # PHASE2 high asks for phase 2
    request = [
        mos("MPR1", PMOS, 0.42, 0.15, "REQM",   "CLK",  "VDD",  "VDD"),
        mos("MPR2", PMOS, 0.42, 0.15, "PHASE2", "HALT", "REQM", "VDD"),
        mos("MNR1", NMOS, 0.42, 0.15, "PHASE2", "CLK",  "VSS",  "VSS"),
        mos("MNR2", NMOS, 0.42, 0.15, "PHASE2", "HALT", "VSS",  "VSS")] + inverter("R", "PHASE2", "PHASE1")

    latch, drivers, delay = [], [], []
    for k, want, other in (("1", "PHASE2", "F2"), ("2", "PHASE1", "F1")):
        first = k == "1"
        latch += [
            mos("MPA" + k, PMOS, 0.42, 0.15, "NA" + k, want,   "VDD",     "VDD"),
            mos("MPB" + k, PMOS, 0.42, 0.15, "NB" + k, "OPEN", "NA" + k,  "VDD"),
            mos("MPC" + k, PMOS, 0.42, 0.15, "N" + k,  other,  "NB" + k,  "VDD"),
            mos("MNA" + k, NMOS, 0.42, 0.15, "N" + k,  want,   "VSS",     "VSS"),
            mos("MNB" + k, NMOS, 0.42, 0.15, "N" + k,  "OPEN", "VSS",     "VSS"),
            mos("MNC" + k, NMOS, 0.42, 0.15, "N" + k,  other,  "VSS",     "VSS")]
        drivers += (inverter("A" + k, "N" + k, "M" + k)
                    + inverter("D" + k, "M" + k, "PH" + k, 0.84, 1.68, note="drives four gates" if first else "")
                    + inverter("E" + k, "PH" + k, "PH%sB" % k, 0.84, 1.68))
        delay += (inverter("G" + k, "PH%sB" % k, "G" + k, l=delay_length,
                           note="L 4 sets the non-overlap" if first else "")
                  + inverter("H" + k, "G" + k, "H" + k, l=delay_length)
                  + inverter("K" + k, "H" + k, "F" + k, l=delay_length))

    sections = [section("Phase request", request),
                section("Cross-coupled NOR3 pair, OPEN clears both", latch),
                section("Drivers", drivers),
                section("Non-overlap delay from the last edge of each phase", delay)]
    write("clkgen", "non-overlapping two-phase clock generator", SCRIPT, CLKGEN_PINS, sections,
          right=["PH1", "PH1B", "PH2", "PH2B"])


if __name__ == "__main__":
    chopper(4, 4)
    capnet(7, 1)
    clkgen(4)
