# ============================================================================
# trim.py  production trim on transistors, then offsets and ripple
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
TRIM_VDD        = 1.8
TRIM_TEMP       = 27
TRIM_STOP       = 1.55e-3
SEARCH_STEP     = "2u"
RIPPLE_STEP     = "100n"
RIPPLE_STOP     = 0.2e-3
RIPPLE_START    = 0.1e-3
OUTPUT_LIMIT    = 0.3
OFFSET_GMIN     = 1e-15
NOISE_GAIN      = 101.0
CORE            = "xdut.xcore.xcore"
CODE_NETS       = [f"xdut.flps{bit}" for bit in range(8)]
TRIM_CONDITION  = [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]

# Decision path, in the column order of search.txt
DECISION_NETS    = ["tclk", "xdut.eq", "xdut.decision", "xdut.latch_rst", f"{CORE}.o1p", f"{CORE}.o1n"]
DECISION_VECTORS = ["v(tclk)", "v(xdut.eq)", "v(xdut.decision)", "v(xdut.latch_rst)", f"v({CORE}.o1p)-v({CORE}.o1n)"]

# With the loose truncation tolerance of the other benches, single time steps
# of a nanosecond crossed whole gate transitions of the decision path. The
# search runs at the tight one from each trim-clock edge until the path has
# settled, and at the loose one in between, where only the integration runs.
EDGE_ACCURACY     = "set xtrtol=1"
QUIET_ACCURACY    = "set xtrtol=7"
CLOCK_FIRST_EDGE  = 25e-6
CLOCK_HALF_PERIOD = 25e-6
EDGE_SETTLING     = 1e-6

# The choppers halt in trim mode, so the search holds the chopping clock low. A
# pulse source cuts the time step at each of its edges even between equal
# levels, so the held clock has none within the run.
HELD_CLOCK = "alter @vclk[pulse] = [ 0 0 1 5n 5n 1 2 ]"

# KLU factors the extracted gm1 three times faster than the default solver.
SOLVER = [".option klu"]


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(log, names):
    """The last value printed as "name = number" for each name; a missing one fails."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise TrimError(f"ngspice printed no value for {', '.join(missing)}")
    result = {name: found[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in result.values()):
        raise TrimError("a printed value is not finite")
    return result


def check_log(log, deck):
    """A run that failed, or whose operating point fell back to a transient, is void."""
    if re.search(r"Transient op", log):
        raise TrimError(f"{deck}: the operating point fell back to a transient")
    for pattern in (r"(?m)^Error\b.*", r"(?im)^.*\bsimulation\(s\) aborted\b.*", r"(?im)^.*singular matrix.*", r"(?im)^.*timestep too small.*"):
        match = re.search(pattern, log)
        if match:
            raise TrimError(f"{deck}: {match[0].strip()}")


def code_from_levels(levels, vdd):
    """The 8-bit code from the slice flip levels, bit 7 first in the number."""
    code = 0
    for bit, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd or not -0.1 * vdd < level < 1.1 * vdd:
            raise TrimError(f"flip bit {bit} rests at {level:.3f} V, no logic level")
        code |= (level > vdd / 2) << bit
    return code


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def first_stage_offset(vg_phase1, vg_phase2):
    """Minus the mean of v(VGP,VGN) over the two static phases, and the second stage's share."""
    return -(vg_phase1 + vg_phase2) / 2, (vg_phase1 - vg_phase2) / 2


def output_offset(out_phase1, out_phase2):
    """The same offset read at the outputs, through the capacitive gain.

    The feedback chopper reverses the outputs between the phases. ngspice's
    gmin scales this reading, which is printed only beside the one at vg.
    """
    return -(out_phase1 - out_phase2) / 2 / NOISE_GAIN


def fixed_part(offset_code, offset_complement):
    """The part that does not flip with the slices."""
    return (offset_code + offset_complement) / 2


def complement(code):
    if not 0 <= code <= 255:
        raise TrimError(f"code {code} is not 8 bits")
    return code ^ 0xFF


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Run:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise TrimError(f"{path}: no such file")
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        top = (ROOT / "spice/hammer_slice.spice").read_text().replace("$ROOT", str(ROOT))
        (self.folder / "hammer_slice.spice").write_text(top)
        self.common = [f".include {self.header}", f".include {self.netlist}", f".include {kit}",
                       f".include {ROOT / 'spice/ccia.spice'}", f".include {self.folder / 'hammer_slice.spice'}",
                       f".include {ROOT / 'benches/trim_clock.spice'}", f".include {ROOT / 'benches/offset_rig.spice'}",
                       *SOLVER]

    def deck(self, name, settings, control, extra=()):
        lines = [f"* {name}", *self.common, *extra, ".param " + " ".join(f"{key}={value}" for key, value in settings.items()),
                 ".control", *control, ".endc", ".end", ""]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise TrimError(f"{name}: ngspice exited with {done.returncode}")
        check_log(log, name)
        return log


def bits(code):
    return {f"flp{bit}": (code >> bit) & 1 for bit in range(8)}


def edge_windows(stop):
    """Start and end of the tight-tolerance window after every trim-clock edge."""
    windows, edge = [], CLOCK_FIRST_EDGE
    while edge < stop:
        windows.append((edge, min(edge + EDGE_SETTLING, stop)))
        edge += CLOCK_HALF_PERIOD
    return windows


def windowed_transient(step, stop, windows):
    """A transient that halts at each window edge to switch the truncation tolerance."""
    halts = [moment for window in windows for moment in window if moment < stop]
    lines = [QUIET_ACCURACY, *(f"stop when time={moment:.9g}" for moment in halts), f"tran {step} {stop:.9g}"]
    for index in range(len(halts)):
        lines += [EDGE_ACCURACY if index % 2 == 0 else QUIET_ACCURACY, "resume"]
    return lines


def trim(run):
    """The search at 27 C and 1.8 V; returns the code on the slices and the decision figures."""
    measures = [f"meas tran level{bit} find v({net}) at={TRIM_STOP - 5e-6}" for bit, net in enumerate(CODE_NETS)]
    control = [f"save v(done) {' '.join(f'v({net})' for net in CODE_NETS)} {' '.join(f'v({net})' for net in DECISION_NETS)}",
               HELD_CLOCK, *windowed_transient(SEARCH_STEP, TRIM_STOP, edge_windows(TRIM_STOP)),
               *measures, f"meas tran done_level find v(done) at={TRIM_STOP - 5e-6}",
               f"wrdata search.txt {' '.join(DECISION_VECTORS)}"]

    log = run.deck("search", {"test": 1, "tclk_high": 1, "clk_low": 0, "clk_high": 0}, control,
                   extra=TRIM_CONDITION)
    found = values(log, [f"level{bit}" for bit in range(8)] + ["done_level"])
    if found["done_level"] < 0.8 * TRIM_VDD:
        raise TrimError(f"DONE is at {found['done_level']:.3f} V when the search should have ended")
    code = code_from_levels([found[f"level{bit}"] for bit in range(8)], TRIM_VDD)
    time, (clock, eq, decision, reset, o1) = measure.read_wrdata(run.folder / "search.txt", len(DECISION_VECTORS))
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, reset, TRIM_VDD)
    measure.write_decisions(run.folder / "decisions.log", records)
    return code, wrong, late


def static_readings(run, states, vdd, label, settings, extra=()):
    """v(VGP,VGN), v(FBP,FBN) and v(OUTP,OUTN) of each state in static chopper phases.

    A state is (name, description, alter lines, phases). Every state is read
    one operating point after another in one deck, by altering its sources and
    the chopping clock. An output outside the limit voids the run.
    """
    control = [f"option gmin={OFFSET_GMIN}"]
    for name, _, alters, phases in states:
        control += alters
        for phase in phases:
            level = {"phase1": 1, "phase2": 0}[phase]
            point = f"{name}_{phase}"
            control += [f"alter @vclk[pulse] = [ {level * vdd:.6g} {level * vdd:.6g} 10u 5n 5n 9.995u 20u ]", "op",
                        f"let vg_{point} = v({CORE}.vgp) - v({CORE}.vgn)",
                        f"let vfb_{point} = v({CORE}.fbp) - v({CORE}.fbn)",
                        f"let vout_{point} = v(outp) - v(outn)",
                        f'echo "vg_{point} = $&vg_{point}"', f'echo "vfb_{point} = $&vfb_{point}"',
                        f'echo "vout_{point} = $&vout_{point}"']
    log = run.deck(f"offsets_{label}", settings, control, extra)
    results = {}
    for name, description, _, phases in states:
        results[name] = {}
        for phase in phases:
            point = f"{name}_{phase}"
            found = values(log, [f"vg_{point}", f"vfb_{point}", f"vout_{point}"])
            readings = {key: found[f"{key}_{point}"] for key in ("vg", "vfb", "vout")}
            if abs(readings["vout"]) > OUTPUT_LIMIT:
                raise TrimError(f"{label} {description} {phase}: the output rests at {readings['vout']:.3f} V, "
                                f"outside +-{OUTPUT_LIMIT} V")
            results[name][phase] = readings
    return results


def static_offsets(run, codes, vdd, label, extra=()):
    """First-stage offset, second-stage share and feedback-plate reading of each code.

    Every code is read in both static chopper phases, by altering the flip pins
    and the chopping clock.
    """
    states = [(f"c{index}", f"code {code}", [f"alter v{pin} dc = {level * vdd:.6g}" for pin, level in bits(code).items()],
               ("phase1", "phase2"))
              for index, code in enumerate(codes)]
    found = static_readings(run, states, vdd, label, {"rst_init": 1, "clk_low": 1, "clk_high": 1, **bits(codes[0])}, extra)
    return [phase_offsets(found[f"c{index}"]) for index in range(len(codes))]


def phase_offsets(readings):
    """Offset, second-stage share, plate and output readings from the two phases of one state."""
    offset, share = first_stage_offset(readings["phase1"]["vg"], readings["phase2"]["vg"])
    plate = first_stage_offset(readings["phase1"]["vfb"], readings["phase2"]["vfb"])[0]
    output = output_offset(readings["phase1"]["vout"], readings["phase2"]["vout"])
    return {"offset": offset, "share": share, "plate": plate, "output": output}


def ripple(run, code):
    control = ["save v(outp) v(outn)", f"tran {RIPPLE_STEP} {RIPPLE_STOP}", "wrdata ripple.txt v(outp)-v(outn)"]
    run.deck("ripple", {"clk_low": 0, "clk_high": 1, **bits(code)}, control)
    time, (output,) = measure.read_wrdata(run.folder / "ripple.txt", 1)
    return measure.ripple(time, output, measure.CHOP_FREQUENCY, RIPPLE_START, RIPPLE_STOP)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figures(run, vdd, temp, with_ripple=True):
    code, wrong, late = trim(run)
    untrimmed, trimmed, opposite = static_offsets(run, [0, code, complement(code)], vdd, "at_corner")
    if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
        untrimmed_at_trim, trimmed_at_trim = untrimmed, trimmed
    else:
        untrimmed_at_trim, trimmed_at_trim = static_offsets(run, [0, code], TRIM_VDD, "at_trim", TRIM_CONDITION)
    whole, first, second = ripple(run, code) if with_ripple else (None, None, None)
    result = {
        "code":                 code,
        "wrong_decisions":      wrong,
        "late_decisions":       late,
        "vos_untrimmed_at_trim": untrimmed_at_trim["offset"],
        "vos_trimmed_at_trim":  abs(trimmed_at_trim["offset"]),
        "vos_untrimmed":        untrimmed["offset"],
        "vos_untrimmed_sq":     untrimmed["offset"] ** 2,
        "vos_untrimmed_output": untrimmed["output"],
        "vos_second_stage":     untrimmed["share"],
        "vos_trimmed":          abs(trimmed["offset"]),
        "vos_trimmed_signed":   trimmed["offset"],
        "vos_trimmed_sq":       trimmed["offset"] ** 2,
        "vos_complement":       opposite["offset"],
        "vos_fixed":            fixed_part(trimmed["offset"], opposite["offset"]),
        "vos_leak":             trimmed["offset"] - trimmed["plate"],
        "vos_settled":          abs(trimmed["plate"]),
    }
    if with_ripple:
        result["ripple_pp"] = whole
        result["ripple_half_ratio"] = max(first, second) / max(min(first, second), 1e-15)
    return result


# ----------------------------------------------------------------------------
# Report for make trim
# ----------------------------------------------------------------------------
# A tester fuses FLP[7:0], so the code leads as eight bits, FLP7 first, after
# the two offsets that it was found for.
HEADLINE = ("vos_untrimmed", "vos_trimmed_signed", "code")


def fuse_bits(code):
    """FLP[7:0] as a tester fuses it: eight bits, FLP7 first."""
    complement(code)
    return f"{code:08b}"


def report(result, vdd, temp):
    """The lines that make trim prints: offsets, the code as fused, then the rest."""
    missing = [name for name in HEADLINE if name not in result]
    if missing:
        raise TrimError(f"no figure {', '.join(missing)} to report")
    code = int(result["code"])
    lines = [f"first-stage offset at {vdd:g} V and {temp:g} C, FLP = 0     {result['vos_untrimmed'] * 1e3:+9.4f} mV",
             f"first-stage offset at {vdd:g} V and {temp:g} C, trimmed     {result['vos_trimmed_signed'] * 1e3:+9.4f} mV",
             f"FLP[7:0] to fuse, FLP7 first               {fuse_bits(code)}  (0x{code:02X})",
             ""]
    lines += [f"{name} = {value:.6g}" for name, value in result.items() if name not in HEADLINE]
    return lines


def main(argv):
    options = argparse.ArgumentParser(description="production trim of one seed")
    options.add_argument("--ripple-corners", help="comma-separated corners that take the ripple transient, all if not given")
    options.add_argument("--report", action="store_true", help="offsets and the code as fused first, for make trim")
    arguments = options.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        run = Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
        with_ripple = True
        if arguments.ripple_corners is not None:
            with_ripple = os.environ["SIGNOFF_CORNER"] in arguments.ripple_corners.split(",")
        result = figures(run, vdd, temp, with_ripple)
        lines = report(result, vdd, temp) if arguments.report else [f"{name} = {value:.6g}" for name, value in result.items()]
        print("\n".join(lines))
    except (TrimError, measure.MeasureError, KeyError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
