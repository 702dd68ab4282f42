# ============================================================================
# model.py  block runs of one seed, and the model against them
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# The model package is imported first, since this file bears its name and
# trim.py puts the benches ahead of it on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import slicing, table  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORE            = trim.CORE
SLICES          = slicing.SLICES
CHOP_FREQUENCY  = measure.CHOP_FREQUENCY
BOTH_PHASES     = ("phase1", "phase2")

# Slice gm, from a current between the first-stage outputs
INJECTION       = 10e-9

# gm2 in trim mode, from a DC sweep of v(O1P,O1N)
SWEEP_SPAN      = 20e-3
SWEEP_STEP      = 0.1e-3

# Latch, from a clocked ramp of v(OUTP,OUTN), up and then down
RAMP_SPAN       = 25e-3
RAMP_STEP       = 5e-3
LATCH_PERIOD    = 1e-6
LATCH_FIRST     = 1e-6
LATCH_CORNER    = 0.5e-9
LATCH_CORNERS   = 8
LATCH_RELEASE   = 0.5e-6

# A slice share sum further than this from the all-on offset voids the model
SHARE_TOLERANCE = 0.1e-3

MILLER_FREQUENCY = 50e3


class ModelBenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Measurement arithmetic
# ----------------------------------------------------------------------------

def gm_from_injection(offset, offset_injected, current=INJECTION):
    """Transconductance of one side from the offset shift under a floating injection.

    The current leaves O1P and enters O1N, so the stage must supply 2I across
    its sides and the closed loop reads 2I/gm more input offset.
    """
    shift = offset_injected - offset
    if not (math.isfinite(shift) and math.isfinite(current)) or current == 0:
        raise ModelBenchError("the injection gave no finite offset shift")
    if shift * current <= 0:
        raise ModelBenchError(f"an injection of {current:g} A moved the offset by {shift:+.3g} V, "
                              "against the sign of the current")
    return 2 * current / shift


def flip_points(ramp, decisions):
    """Up and down flip points of a ramp that rises once and then falls once.

    ramp and decisions are the ramp value and the decision at each comparison.
    Each flip point lies midway between the last comparison before the
    change and the first after it.
    """
    ramp, decisions = np.asarray(ramp, float), np.asarray(decisions, int)
    if len(ramp) != len(decisions) or len(ramp) < 4:
        raise ModelBenchError("the ramp needs as many decisions as comparisons, at least four")
    if not np.all(np.isfinite(ramp)):
        raise ModelBenchError("a ramp value is not finite")
    top = int(np.argmax(ramp))
    rising, falling = slice(0, top + 1), slice(top, len(ramp))
    if np.any(np.diff(ramp[rising]) <= 0) or np.any(np.diff(ramp[falling]) >= 0):
        raise ModelBenchError("the ramp does not rise once and then fall once")
    points = []
    for part, before, after in ((rising, 0, 1), (falling, 1, 0)):
        values, taken = ramp[part], decisions[part]
        changes = np.nonzero(np.diff(taken))[0]
        if taken[0] != before or taken[-1] != after or len(changes) != 1:
            direction = "rising" if before == 0 else "falling"
            raise ModelBenchError(f"the decision on the {direction} ramp does not go from {before} to {after} "
                                  f"exactly once ({''.join(map(str, taken))})")
        points.append((values[changes[0]] + values[changes[0] + 1]) / 2)
    return points[0], points[1]


def replay(decisions):
    """Slice signs at each comparison and the final code, from the search's decisions."""
    groups = slicing.groups()
    if len(decisions) != len(groups):
        raise ModelBenchError(f"{len(decisions)} decisions, {len(groups)} expected")
    code, signs = 0, []
    for index, (group, taken) in enumerate(zip(groups, decisions)):
        if taken not in (0, 1):
            raise ModelBenchError(f"decision {index} is {taken!r}, not 0 or 1")
        signs.append(slicing.signs(code))
        if taken != index % 2:
            code ^= sum(1 << slice_index for slice_index in group)
    return signs, code


def group_currents(signs, offsets, gains):
    """Net slice current of each comparison's group, sum of s_i gm_i vos_i."""
    return [sum(sign[index] * gains[index] * offsets[index] for index in group)
            for sign, group in zip(signs, slicing.groups())]


def integration_fit(o1, currents):
    """O1 volts per ampere of net slice current, least squares through zero.

    The fitted slope carries the sign of the stage, so it must have the sign of
    slicing.O1_SIGN. Returns the magnitude and the RMS residual.
    """
    o1, currents = np.asarray(o1, float), np.asarray(currents, float)
    if len(o1) != len(currents) or len(o1) < 2:
        raise ModelBenchError("the fit needs as many O1 readings as currents, at least two")
    if not (np.all(np.isfinite(o1)) and np.all(np.isfinite(currents))):
        raise ModelBenchError("an O1 reading or a current is not finite")
    weight = float(currents @ currents)
    if weight == 0:
        raise ModelBenchError("every group current is zero")
    slope = float(currents @ o1) / weight
    if slope * slicing.O1_SIGN <= 0:
        raise ModelBenchError(f"v(O1P,O1N) rises by {slope:+.3g} V/A of net slice current, "
                              f"against O1_SIGN = {slicing.O1_SIGN}")
    residual = float(np.sqrt(np.mean((o1 - slope * currents) ** 2)))
    return abs(slope), residual


def comparator_misses(records, threshold_o1, resolution):
    """Decisions against the sign of v(O1P,O1N) - threshold_o1 where it exceeds the resolution."""
    misses = 0
    for record in records:
        margin = record["o1"] - threshold_o1
        if abs(margin) > resolution and record["decision"] != int(margin > 0):
            misses += 1
    return misses


def crossing(x, y, level):
    """The one x where y passes through level, interpolated; none or several fail."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    sides = np.sign(y)
    changes = np.nonzero(sides[:-1] * sides[1:] <= 0)[0]
    changes = changes[~((y[changes] == 0) & (changes > 0))] if len(changes) > 1 else changes
    if len(changes) != 1:
        raise ModelBenchError(f"the sweep passes {level:+.4g} V {len(changes)} times, once expected")
    index = changes[0]
    if y[index + 1] == y[index]:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_decisions(path):
    """Records of decisions.log as the trim search writes it."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"{path}: no such file")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            record = {"index": int(words[0]), "time": float(words[1]), "o1": float(words[2]),
                      "held": int(words[3]), "decision": int(words[4])}
        except ValueError:
            raise ModelBenchError(f"{path}:{number}: not a row of index, time, v_o1, held and decision") from None
        if not (math.isfinite(record["time"]) and math.isfinite(record["o1"])):
            raise ModelBenchError(f"{path}:{number}: a value is not finite")
        if record["held"] not in (0, 1) or record["decision"] not in (0, 1):
            raise ModelBenchError(f"{path}:{number}: a decision is not 0 or 1")
        records.append(record)
    if [record["index"] for record in records] != list(range(slicing.COMPARISONS)):
        raise ModelBenchError(f"{path}: comparisons {[record['index'] for record in records]}, "
                              f"0 to {slicing.COMPARISONS - 1} expected")
    return records


def miller_instances(netlist):
    """The Miller capacitor lines of gm2: its MIM capacitors with neither plate on a rail."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "gm2"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[3].startswith("sky130_fd_pr__cap_mim"):
            if not {words[1].upper(), words[2].upper()} & {"VSS", "VDD"}:
                lines.append(words)
    if len(lines) != 2:
        raise ModelBenchError(f"{netlist}: {len(lines)} Miller capacitors in gm2, two expected")
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# Every deck of the amplifier includes the trim bench's rig, amplifier first,
# so one seed gives the same devices. What each deck adds follows the rig.

def enables(levels, vdd):
    return [f"alter vens{index} dc = {level * vdd:.6g}" for index, level in enumerate(levels)]


def enable_sources():
    return ["* Measurement: the enable lines are forced over the multiplexer outputs,",
            "* which drive the same level when every slice is on.",
            *(f"vens{index} xdut.ens{index} 0 {{vdd}}" for index in range(SLICES))]


def slice_offsets(run, vdd):
    """All-on offset, each slice's own offset and gm, from closed-loop operating points."""
    extra = [*enable_sources(), "* Measurement: a known current between the first-stage outputs",
             f"iinj {CORE}.o1p {CORE}.o1n dc 0"]
    states = [("all", "all slices", enables([1] * SLICES, vdd) + ["alter iinj dc = 0"], BOTH_PHASES)]
    for index in range(SLICES):
        alone = [int(other == index) for other in range(SLICES)]
        states.append((f"s{index}", f"slice {index} alone", enables(alone, vdd) + ["alter iinj dc = 0"], BOTH_PHASES))
        # The second stage's share is the same with and without the current,
        # so one phase gives the shift.
        states.append((f"g{index}", f"slice {index} injected", [f"alter iinj dc = {INJECTION:.6g}"], ("phase1",)))
    settings = {"rst_init": 1, "clk_low": 1, "clk_high": 1, **trim.bits(0)}
    found = trim.static_readings(run, states, vdd, "slices", settings, extra)

    all_on = trim.phase_offsets(found["all"])
    offsets, gains = [], []
    for index in range(SLICES):
        alone = trim.phase_offsets(found[f"s{index}"])
        injected = found[f"g{index}"]["phase1"]["vg"]
        offsets.append(alone["offset"])
        gains.append(gm_from_injection(-found[f"s{index}"]["phase1"]["vg"], -injected))
    return all_on, offsets, gains


def trim_mode_sources():
    return [*enable_sources(),
            "* Measurement: trim, eq and reset are forced to an integration cycle, so",
            "* that no state of the cosimulated logic enters an operating point.",
            "vtrim xdut.trim 0 {vdd}", "veq xdut.eq 0 0", "vreset xdut.reset 0 0"]


def gm2_sweep(run):
    """v(OUTP,OUTN) and their common mode against v(O1P,O1N) in trim mode, and O1's common mode."""
    extra = [*trim.TRIM_CONDITION, *trim_mode_sources(),
             "* Measurement: O1P and O1N are forced about the reference of cmfb1",
             "vo1d o1d 0 dc 0",
             f"bo1p {CORE}.o1p 0 v = v({CORE}.vcmref1) + v(o1d)/2",
             f"bo1n {CORE}.o1n 0 v = v({CORE}.vcmref1) - v(o1d)/2"]
    control = [f"option gmin={trim.OFFSET_GMIN}", "op", f"let o1_cm = v({CORE}.vcmref1)", 'echo "o1_cm = $&o1_cm"',
               "save v(outp) v(outn) v(o1d)",
               f"dc vo1d {-SWEEP_SPAN:.6g} {SWEEP_SPAN:.6g} {SWEEP_STEP:.6g}",
               "wrdata gm2_sweep.txt v(outp)-v(outn) (v(outp)+v(outn))/2"]
    log = run.deck("gm2", {"rst_init": 1, "test": 1, "clk_low": 0, "clk_high": 0}, control, extra)
    o1_cm = trim.values(log, ["o1_cm"])["o1_cm"]
    sweep, (output, common) = measure.read_wrdata(run.folder / "gm2_sweep.txt", 2)
    expected = round(2 * SWEEP_SPAN / SWEEP_STEP) + 1
    if len(sweep) != expected:
        raise ModelBenchError(f"the gm2 sweep has {len(sweep)} points, {expected} expected")
    return sweep, output, common, o1_cm


def latch_ramp(run, o1_cm, out_cm):
    """Ramp value at each latch clock edge and the decision that the edge makes."""
    steps = round(2 * RAMP_SPAN / RAMP_STEP)
    top, end = LATCH_FIRST + steps * LATCH_PERIOD, LATCH_FIRST + 2 * steps * LATCH_PERIOD
    stop = end + LATCH_PERIOD

    def ramp(sign):
        low, high = out_cm - sign * RAMP_SPAN / 2, out_cm + sign * RAMP_SPAN / 2
        return f"pwl(0 {low:.6g} {LATCH_FIRST:.9g} {low:.6g} {top:.9g} {high:.6g} {end:.9g} {low:.6g})"

    # The clock rises in corners of half a nanosecond, so that no time step
    # takes a whole regeneration.
    clock = ["+ 0 0"]
    for edge in range(2 * steps + 1):
        start = LATCH_FIRST + edge * LATCH_PERIOD
        clock.append(f"+ {start:.9g} 0")
        clock += [f"+ {start + corner * LATCH_CORNER:.9g} {{vdd*{min(corner / 4, 1):.2f}}}"
                  for corner in range(1, LATCH_CORNERS + 1)]
        clock += [f"+ {start + LATCH_PERIOD / 2:.9g} {{vdd}}", f"+ {start + LATCH_PERIOD / 2 + 1e-9:.9g} 0"]

    extra = [*trim.TRIM_CONDITION, *trim_mode_sources(),
             "* Measurement: O1 is held at its common mode, and the comparator inputs,",
             "* the latch clock and its reset are driven by the bench. The reset holds",
             "* the set-reset stage at a logic level through the operating point and",
             "* lets go before the first clock edge.",
             f"vo1p {CORE}.o1p 0 dc {o1_cm:.6g}", f"vo1n {CORE}.o1n 0 dc {o1_cm:.6g}",
             f"voutp outp 0 {ramp(1)}", f"voutn outn 0 {ramp(-1)}",
             f"vlrst xdut.latch_rst 0 pwl(0 {{vdd}} {LATCH_RELEASE:.9g} {{vdd}} {LATCH_RELEASE + 1e-9:.9g} 0)",
             "vlclk xdut.latch_clk 0 pwl(", *clock, "+ )"]
    control = [trim.EDGE_ACCURACY, "save v(outp) v(outn) v(xdut.latch_clk) v(xdut.decision)",
               f"tran 100n {stop:.9g}", "wrdata latch_ramp.txt v(outp)-v(outn) v(xdut.latch_clk) v(xdut.decision)"]
    run.deck("latch", {"rst_init": 1, "test": 1, "clk_low": 0, "clk_high": 0}, control, extra)
    return ramp_decisions(*measure.read_wrdata(run.folder / "latch_ramp.txt", 3), trim.TRIM_VDD)


def ramp_decisions(time, vectors, vdd):
    """Ramp at each rising clock edge, the decision read at the falling edge after it, and late changes."""
    output, clock, decision = vectors
    rises = measure.crossings(time, clock, vdd / 2)
    falls = measure.crossings(time, clock, vdd / 2, rising=False)
    readings = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise ModelBenchError(f"the latch clock edge at {rise:.6g} s has no falling edge after it")
        readings.append(later[0])
    taken = measure.logic_levels(time, decision, np.array(readings), vdd, "the latch decision")
    late = measure.late_changes(time, decision, rises, vdd)
    return np.interp(rises, time, output), taken, late


def miller(folder, header, netlist):
    """Cm of each side of gm2 from a small AC deck of its Miller capacitors alone."""
    lines = ["* miller", f".include {header}"]
    for index, words in enumerate(miller_instances(netlist)):
        lines += [f"vcm{index} plate{index} 0 dc 0 ac 1", f"{words[0]} plate{index} 0 {' '.join(words[3:])}"]
    lines += [".control", f"ac lin 1 {MILLER_FREQUENCY:g} {MILLER_FREQUENCY:g}"]
    for index in range(2):
        lines += [f"let cm{index} = -imag(i(vcm{index}))/(2*pi*{MILLER_FREQUENCY:g})",
                  f"let loss{index} = real(i(vcm{index}))",
                  f'echo "cm{index} = $&cm{index}"', f'echo "loss{index} = $&loss{index}"']
    lines += [".endc", ".end", ""]
    (folder / "miller.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "miller.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "miller.log").write_text(log)
    if done.returncode != 0:
        raise ModelBenchError(f"miller: ngspice exited with {done.returncode}")
    trim.check_log(log, "miller")
    found = trim.values(log, ["cm0", "cm1", "loss0", "loss1"])
    sides = [found["cm0"], found["cm1"]]
    for index in range(2):
        if sides[index] <= 0 or abs(found[f"loss{index}"]) > 0.01 * 2 * math.pi * MILLER_FREQUENCY * sides[index]:
            raise ModelBenchError(f"Miller capacitor {index} reads {sides[index]:.4g} F, not a capacitor")
    return sides


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def comparator(run):
    """gm2's offset and gain at O1, the latch's offset at OUT, threshold_o1 and its resolution."""
    sweep, output, common, o1_cm = gm2_sweep(run)
    gm2_offset = crossing(sweep, output, 0.0)
    gain = float(np.interp(gm2_offset, sweep, np.gradient(output, sweep)))
    if gain <= 0:
        raise ModelBenchError(f"gm2 gains {gain:.3g} at its offset, so O1P above O1N does not raise OUTP")
    ramp, taken, late = latch_ramp(run, o1_cm, float(np.interp(gm2_offset, sweep, common)))
    if late:
        raise ModelBenchError(f"the latch output changed {late} times away from its clock edges")
    up, down = flip_points(ramp, taken)
    latch_offset = (up + down) / 2
    if not -SWEEP_SPAN < latch_offset / gain < SWEEP_SPAN:
        raise ModelBenchError(f"the latch offset of {latch_offset:.4g} V lies outside the gm2 sweep")
    threshold_o1 = crossing(sweep, output, latch_offset)
    return {
        "gm2_offset_o1":   gm2_offset,
        "gm2_gain":        gain,
        "latch_up":        up,
        "latch_down":      down,
        "latch_offset":    latch_offset,
        "latch_offset_o1": threshold_o1 - gm2_offset,
        "threshold_o1":    threshold_o1,
        "resolution_o1":   SWEEP_STEP / 2 + RAMP_STEP / 2 / gain,
    }


def figures(run, vdd, corner, seed, header, netlist):
    code, wrong, late = trim.trim(run)
    records = read_decisions(run.folder / "decisions.log")
    signs, replayed = replay([record["decision"] for record in records])
    if replayed != code:
        raise ModelBenchError(f"the logged decisions give code {replayed}, the flip pins {code}")

    all_on, offsets, gains = slice_offsets(run, vdd)
    gm1 = sum(gains)
    shares = slicing.shares(offsets, gains)
    residual = all_on["offset"] - sum(shares)
    if abs(residual) > SHARE_TOLERANCE:
        raise ModelBenchError(f"the slice shares add to {sum(shares):.4g} V against {all_on['offset']:.4g} V all on")

    parts = comparator(run)
    integration, scatter = integration_fit([record["o1"] for record in records], group_currents(signs, offsets, gains))
    threshold = parts["threshold_o1"] / (integration * gm1)
    model_code = slicing.search(shares, threshold)[0]
    ideal_code = slicing.search(shares, 0.0)[0]
    trimmed = slicing.trimmed_offset(shares, model_code, residual)

    cm = sum(miller(run.folder, header, netlist)) / 2
    record = table.SeedRecord(corner=corner, seed=seed, gm1=gm1, miller=cm, chop_frequency=CHOP_FREQUENCY,
                              threshold=threshold, threshold_o1=parts["threshold_o1"], integration=integration,
                              fixed=residual, vos_untrimmed=all_on["offset"], offsets=offsets, gains=gains)
    table.write_seed(run.folder / "model_table.txt", record)
    write_log(run.folder / "model.log", record, parts, {"model": model_code, "ideal": ideal_code, "transistor": code})

    return {
        "code_transistor":                code,
        "code_model":                     model_code,
        "code_ideal":                     ideal_code,
        "code_model_matches":             int(model_code == code),
        "search_wrong_decisions":         wrong,
        "search_late_decisions":          late,
        "vos_untrimmed":                  all_on["offset"],
        "vos_untrimmed_sq":               all_on["offset"] ** 2,
        "vos_trimmed":                    abs(trimmed),
        "vos_trimmed_sq":                 trimmed ** 2,
        "vos_trimmed_ideal":              abs(slicing.trimmed_offset(shares, ideal_code, residual)),
        "vos_trimmed_at_transistor_code": abs(slicing.trimmed_offset(shares, code, residual)),
        "share_residual":                 residual,
        "gm1":                            gm1,
        "miller":                         cm,
        "integration":                    integration,
        "integration_rms_error":          scatter,
        "gm2_offset_o1":                  parts["gm2_offset_o1"],
        "gm2_gain":                       parts["gm2_gain"],
        "latch_offset":                   parts["latch_offset"],
        "latch_offset_o1":                parts["latch_offset_o1"],
        "threshold_o1":                   parts["threshold_o1"],
        "threshold_resolution_o1":        parts["resolution_o1"],
        "threshold":                      threshold,
        "comparator_misses":              comparator_misses(records, parts["threshold_o1"], parts["resolution_o1"]),
        "ripple_untrimmed":               slicing.ripple(all_on["offset"], gm1, CHOP_FREQUENCY, cm),
        "ripple_trimmed":                 slicing.ripple(trimmed, gm1, CHOP_FREQUENCY, cm),
    }


def write_log(path, record, parts, codes):
    lines = [f"# corner {record.corner}, seed {record.seed}", "",
             "# slice  offset_V         gm_S             share_V"]
    for index, (offset, gain, share) in enumerate(zip(record.offsets, record.gains, slicing.shares(record.offsets, record.gains))):
        lines.append(f"{index:<8} {offset:+.6e}    {gain:.6e}     {share:+.6e}")
    lines += ["", f"{'vos_untrimmed':<18} {record.vos_untrimmed:+.6e} V", f"{'fixed':<18} {record.fixed:+.6e} V",
              f"{'gm1':<18} {record.gm1:.6e} S", "", "# comparator"]
    units = {"gm2_gain": "V/V"}
    lines += [f"{name:<18} {value:+.6e} {units.get(name, 'V')}" for name, value in parts.items()]
    lines += [f"{'integration':<18} {record.integration:.6e} V/A", f"{'threshold':<18} {record.threshold:+.6e} V",
              "", "# codes"]
    lines += [f"{name:<18} {value:3d}  {value:08b}" for name, value in codes.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        run = trim.Run(folder, header, netlist)
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = int(os.environ["SIGNOFF_SEED"])
        found = figures(run, vdd, os.environ["SIGNOFF_CORNER"], seed, header, netlist)
    except (trim.TrimError, measure.MeasureError, ModelBenchError, table.ModelError, ValueError, KeyError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
