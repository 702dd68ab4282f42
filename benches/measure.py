# ============================================================================
# measure.py  figures from the waveforms that the benches write
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import slicing  # noqa: E402


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, vectors, complex_values=False):
    """The scale and the vectors of a wrdata file.

    wrdata repeats the scale ahead of every vector, and a complex vector takes
    a real and an imaginary column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != width * vectors:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width * vectors}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if any(values[index] != values[0] for index in range(width, len(values), width)):
            raise MeasureError(f"{path}:{number}: the vectors do not share one scale")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if complex_values:
        found = [table[:, index + 1] + 1j * table[:, index + 2] for index in range(0, len(rows[0]), width)]
    else:
        found = [table[:, index + 1] for index in range(0, len(rows[0]), width)]
    return table[:, 0], found


def uniform(time, value, start, stop, points):
    """Resample onto an even grid, since ngspice steps are uneven."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


# ----------------------------------------------------------------------------
# Sine fit and ripple
# ----------------------------------------------------------------------------

def sine_fit(time, value, frequency, drift=True):
    """Least-squares amplitude, phase and offset of one tone, with a linear drift if asked."""
    omega = 2 * math.pi * frequency
    columns = [np.sin(omega * time), np.cos(omega * time), np.ones_like(time)]
    if drift:
        columns.append(time - time.mean())
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, value, rcond=None)
    amplitude = math.hypot(weights[0], weights[1])
    return amplitude, math.atan2(weights[1], weights[0]), weights[2], value - basis @ weights


def folded(time, residue, period, bins=200):
    """Average of the residue over every chopping period, as one period."""
    phase = np.floor(((time - time[0]) % period) / period * bins).astype(int)
    counts = np.bincount(phase, minlength=bins)
    if counts.min() == 0:
        raise MeasureError("the window holds too few points for one chopping period")
    return np.bincount(phase, weights=residue, minlength=bins) / counts


def ripple(time, value, chop_frequency, start, stop, signal_frequency=None):
    """Peak-to-peak ripple at the chopping frequency, and the same for each half of the window.

    A tone at signal_frequency and a linear drift are removed first, and the rest
    is folded onto one chopping period, so what is left repeats at fchop.
    """
    period = 1.0 / chop_frequency
    periods = round((stop - start) / period)
    if periods < 2:
        raise MeasureError("the ripple window holds fewer than two chopping periods")
    stop = min(stop, start + periods * period)
    results = []
    for first, last in ((start, stop), (start, start + periods // 2 * period), (start + periods // 2 * period, stop)):
        grid, trace = uniform(time, value, first, last, 400 * round((last - first) / period))
        if signal_frequency:
            residue = sine_fit(grid, trace, signal_frequency)[3]
        else:
            drift = np.polyfit(grid - grid.mean(), trace, 1)
            residue = trace - np.polyval(drift, grid - grid.mean())
        shape = folded(grid, residue, period)
        results.append(float(shape.max() - shape.min()))
    return tuple(results)


def gain_db(time, output, source, frequency, start, stop):
    """Closed-loop gain at one frequency over whole half periods of the signal.

    The output and the source are fitted alike, with a tone and an offset only.
    Over half a period a linear drift looks much like the tone itself, and
    fitting one read the gain 0.1 dB low at ss_cold.
    """
    halves = math.floor((stop - start) * 2 * frequency + 1e-9)
    if halves < 1:
        raise MeasureError("the gain window holds no whole half period of the signal")
    stop = min(stop, start + halves / (2 * frequency))
    points = 10000 * halves
    grid, out = uniform(time, output, start, stop, points)
    _, into = uniform(time, source, start, stop, points)
    out_amplitude = sine_fit(grid, out, frequency, drift=False)[0]
    in_amplitude = sine_fit(grid, into, frequency, drift=False)[0]
    if in_amplitude <= 0:
        raise MeasureError("the source carries no signal")
    return 20 * math.log10(out_amplitude / in_amplitude)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's two injections.

    voltage_ratio is Tv = -v(driver)/v(load) with the series voltage source
    injecting, current_ratio is Ti = -i(driver)/i(load) with the shunt current
    source injecting.
    """
    tv, ti = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def closed_loop_db(frequency, output, source, at):
    """Gain of an AC run in dB at one of its frequencies."""
    frequency = np.asarray(frequency, float)
    if len(frequency) == 0:
        raise MeasureError("the AC run is empty")
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise MeasureError(f"the AC run has no point at {at:g} Hz")
    if abs(source[index]) <= 0:
        raise MeasureError("the source carries no signal")
    return 20 * math.log10(abs(output[index]) / abs(source[index]))


def phase_margin(frequency, loop):
    """Phase margin in degrees and crossover in Hz, at the first fall of |T| through 1."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise MeasureError("loop gain needs two or more points")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, under one from the start")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # A negative feedback loop starts at zero degrees in this convention.
    phase -= 360 * round(phase[0] / 360)
    for index in range(1, len(frequency)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            crossing = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            # A loop that starts at 180 degrees feeds back positively, and its
            # margin of 270 degrees must read as -90, so the margin is wrapped.
            margin = (180 + angle + 180) % 360 - 180
            return margin, crossing
    raise MeasureError("loop gain never falls through one")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

CHOP_FREQUENCY   = 50e3
SIGNAL_FREQUENCY = 500.0
GAIN_WINDOW      = 1e-3


def tb(folder):
    time, (output, source) = read_wrdata(folder / "tb.txt", 2)
    end = time[-1]
    yield "gain_db", gain_db(time, output, source, SIGNAL_FREQUENCY, end - GAIN_WINDOW, end)
    whole, first, second = ripple(time, output, CHOP_FREQUENCY, end - GAIN_WINDOW, end, SIGNAL_FREQUENCY)
    yield "ripple_pp", whole
    yield "ripple_half_ratio", max(first, second) / max(min(first, second), 1e-15)


STAB_PROBES = ("diff", "cm1", "cm2", "cm1_trim1", "cm1_trim2", "cm1_trim4", "cm2_trim")


def loop_gain(folder, name):
    """T from the voltage run and the current run of one probe.

    The voltage file holds v(driver side) and v(load side), the current file the
    current from the driver into the probe and from the probe into the load.
    """
    frequency, (driver, load) = read_wrdata(folder / f"stab_{name}_v.txt", 2, True)
    again, (driver_current, load_current) = read_wrdata(folder / f"stab_{name}_i.txt", 2, True)
    if len(again) != len(frequency) or not np.allclose(again, frequency):
        raise MeasureError(f"stab_{name}: the two injections differ in frequency")
    return frequency, middlebrook(-driver / load, -driver_current / load_current)


def stab(folder):
    frequency, (output, source) = read_wrdata(folder / "stab_gain.txt", 2, True)
    yield "gain_static_db", closed_loop_db(frequency, output, source, SIGNAL_FREQUENCY)
    margins = {}
    for name in STAB_PROBES:
        margin, crossing = phase_margin(*loop_gain(folder, name))
        margins[name] = margin
        if name == "diff":
            yield "fc_diff_hz", crossing
    yield "pm_diff_deg", margins["diff"]
    yield "pm_cm1_deg", margins["cm1"]
    for slices in (1, 2, 4):
        yield f"pm_cm1_trim{slices}_deg", margins[f"cm1_trim{slices}"]
    # cmfb2 is least stable with Cm out, so the lower of its two margins is its figure.
    yield "pm_cm2_normal_deg", margins["cm2"]
    yield "pm_cm2_trim_deg", margins["cm2_trim"]
    yield "pm_cm2_deg", min(margins["cm2"], margins["cm2_trim"])


# ----------------------------------------------------------------------------
# Whole circuit
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times where the value crosses a level in one direction, interpolated."""
    above = value > level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + share * (time[found + 1] - time[found])


def serial_code(time, data, clock, done, vdd, bits=8):
    """The code shifted out on SDO after DONE, MSB first.

    The port shifts on the rising edges of the trim clock that follow DONE, so
    each bit is sampled on the falling edge after its rising edge.
    """
    rises = crossings(time, done, vdd / 2)
    if len(rises) == 0:
        raise MeasureError("DONE never rises")
    edges = crossings(time, clock, vdd / 2, rising=False)
    edges = edges[edges > rises[0]]
    if len(edges) < bits:
        raise MeasureError(f"only {len(edges)} trim-clock edges follow DONE, {bits} are needed")
    levels = np.interp(edges[:bits], time, data)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise MeasureError("SDO sits between logic levels at a sampling edge")
    return int("".join("1" if level > vdd / 2 else "0" for level in levels), 2)


# ----------------------------------------------------------------------------
# Decision path
# ----------------------------------------------------------------------------

WRONG_THRESHOLD = 20e-3
LATE_LIMIT      = 50e-9
EDGE_SLACK      = 5e-9
COMPARISONS     = 14


def logic_levels(time, value, instants, vdd, name):
    """Logic level of a signal at each instant; a level between 20% and 80% of vdd fails."""
    levels = np.interp(instants, time, value)
    middle = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(middle):
        raise MeasureError(f"{name} sits at {levels[middle][0]:.3f} V, between logic levels, at {instants[middle][0]:.6g} s")
    return (levels > vdd / 2).astype(int)


def deciding_edges(time, clock, eq, vdd):
    """Rising clock edges that close an integration cycle.

    Such a cycle has EQ low, and the cycles before and after it EQ high, which
    leaves out the cycles after DONE. EQ rises on a falling edge and falls on
    a rising one, so it is read three quarters into each cycle.
    """
    rises = crossings(time, clock, vdd / 2)
    if len(rises) < 4:
        raise MeasureError(f"the trim clock rises only {len(rises)} times")
    readings = rises[:-1] + 0.75 * (rises[1:] - rises[:-1])
    shorted = logic_levels(time, eq, readings, vdd, "EQ")
    closing = [index + 1 for index in range(1, len(readings) - 1)
               if shorted[index - 1] and not shorted[index] and shorted[index + 1]]
    return rises[closing], rises


def comparisons(time, o1, clock, eq, decision, reset, vdd):
    """One record per comparison: edge, v(O1P,O1N) there, and the decision.

    The decision is read at the falling edge after the deciding edge and again
    at the next rising edge, where trim_ctrl takes it. The latch reset must be
    released at all three edges.
    """
    edges, rises = deciding_edges(time, clock, eq, vdd)
    falls = crossings(time, clock, vdd / 2, rising=False)
    records = []
    for index, edge in enumerate(edges):
        later_falls = falls[falls > edge]
        later_rises = rises[rises > edge]
        if len(later_falls) == 0 or len(later_rises) == 0:
            raise MeasureError(f"comparison {index} at {edge:.6g} s has no following clock edges")
        held = logic_levels(time, decision, later_falls[:1], vdd, "decision")[0]
        taken = logic_levels(time, decision, later_rises[:1], vdd, "decision")[0]
        resetting = logic_levels(time, reset, np.array([edge, later_falls[0], later_rises[0]]), vdd, "latch reset")
        records.append({"index": index, "time": float(edge), "o1": float(np.interp(edge, time, o1)),
                        "held": int(held), "decision": int(taken), "armed": not resetting.any()})
    return records


def wrong_decisions(records, threshold=WRONG_THRESHOLD):
    """Decisions against the sign of v(O1P,O1N) where its magnitude exceeds the threshold.

    O1P above O1N raises OUTP over OUTN in phase 1 and must give a decision of 1.
    A decision that changes between the falling edge and the edge that takes
    it also counts, as does one taken with the latch held in reset.
    """
    wrong = 0
    for record in records:
        expected = int(record["o1"] > 0)
        if record["held"] != record["decision"] or not record["armed"]:
            wrong += 1
        elif abs(record["o1"]) > threshold and record["decision"] != expected:
            wrong += 1
    return wrong


def late_changes(time, value, edges, vdd, resets=(), limit=LATE_LIMIT, slack=EDGE_SLACK):
    """Crossings of vdd/2, either way, more than the limit after the latest edge before them.

    An edge is taken at its mid-level crossing. A change that the simulator
    puts within the slack before it, because its steps straddle the edge,
    belongs to that edge. A fall may also belong to a rise of the latch reset.
    """
    edges, resets = np.asarray(edges, float), np.asarray(resets, float)
    changes = [(change, edges) for change in crossings(time, value, vdd / 2)]
    changes += [(change, np.concatenate([edges, resets])) for change in crossings(time, value, vdd / 2, rising=False)]
    late = 0
    for change, causes in changes:
        before = causes[causes <= change + slack]
        if len(before) == 0 or change - before.max() > limit:
            late += 1
    return late


def decision_figures(time, o1, clock, eq, decision, reset, vdd):
    """Records, wrong decisions and late decisions of one search.

    The decision is the latch output, which may rise only just after a
    deciding edge, since the latch fires on no other edge, and fall only then
    or just after its reset rises.
    """
    records = comparisons(time, o1, clock, eq, decision, reset, vdd)
    if len(records) != COMPARISONS:
        raise MeasureError(f"{len(records)} comparisons found, {COMPARISONS} expected")
    resets = crossings(time, reset, vdd / 2)
    late = late_changes(time, decision, np.array([record["time"] for record in records]), vdd, resets)
    return records, wrong_decisions(records), late


def first_rise(time, value, vdd, name, after=None):
    """Time of the first rise through vdd/2, after a given time if one is given."""
    rises = crossings(time, value, vdd / 2)
    if after is not None:
        rises = rises[rises > after]
    if len(rises) == 0:
        raise MeasureError(f"{name} never rises" + ("" if after is None else f" after {after:.6g} s"))
    return float(rises[0])


def search_end(time, done, reset, records, vdd):
    """Times of the last deciding edge, of DONE's rise and of the latch reset after the search."""
    last = records[-1]["time"]
    yield "last_decision_s", last
    yield "done_rise_s", first_rise(time, done, vdd, "DONE")
    yield "latch_reset_s", first_rise(time, reset, vdd, "the latch reset", after=last)


def write_decisions(path, records):
    lines = ["# index  time_s  v_o1_V  held  decision"]
    lines += [f"{record['index']:2d}  {record['time']:.9e}  {record['o1']:+.6e}  {record['held']}  {record['decision']}"
              for record in records]
    Path(path).write_text("\n".join(lines) + "\n")


def window_mean(time, value, start, stop):
    grid, trace = uniform(time, value, start, stop, 2000)
    return float(trace.mean())


STARTUP_TIME = 220e-6


def system(folder):
    time, (diff, common, source, done, data, clock, supply, o1, eq, decision, reset) = read_wrdata(folder / "system.txt", 11)
    vdd = supply[-1]
    records, wrong, late = decision_figures(time, o1, clock, eq, decision, reset, vdd)
    write_decisions(folder / "decisions.log", records)
    yield "wrong_decisions", wrong
    yield "late_decisions", late
    yield from search_end(time, done, reset, records, vdd)
    period = 1 / CHOP_FREQUENCY
    yield "startup_cm_err", abs(window_mean(time, common, STARTUP_TIME - period, STARTUP_TIME) - vdd / 2)
    yield "startup_diff", abs(window_mean(time, diff, STARTUP_TIME - period, STARTUP_TIME))
    yield "startup_ripple_pp", ripple(time, diff, CHOP_FREQUENCY, STARTUP_TIME - 2 * period, STARTUP_TIME)[0]
    yield "code", serial_code(time, data, clock, done, vdd)
    end = time[-1]
    yield "gain_db", gain_db(time, diff, source, SIGNAL_FREQUENCY, end - GAIN_WINDOW, end)
    whole, first, second = ripple(time, diff, CHOP_FREQUENCY, end - GAIN_WINDOW, end, SIGNAL_FREQUENCY)
    yield "ripple_pp", whole
    yield "ripple_half_ratio", max(first, second) / max(min(first, second), 1e-15)


# ----------------------------------------------------------------------------
# Headroom of the slice devices
# ----------------------------------------------------------------------------
# A device in weak inversion saturates only with about 4 kT/q across it, and in
# strong inversion with vdsat, so its margin is taken over the larger of the two.

THERMAL_VOLTAGE_PER_KELVIN = 8.617333e-5
SATURATION_THERMAL_VOLTAGES = 4
SLICES = 8
SLICE_ROLES = ("pmos_tail", "pmos_input", "pmos_cascode", "nmos_cascode", "nmos_input", "nmos_tail")


def read_headroom(path):
    """The temperature in C and the rows (slice, role, vds, vdsat) that the headroom bench writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines or len(lines[0][1]) != 2 or lines[0][1][0] != "temperature":
        raise MeasureError(f"{path}: the first line does not give the temperature")
    try:
        temperature = float(lines[0][1][1])
    except ValueError:
        raise MeasureError(f"{path}:{lines[0][0]}: not a temperature: {lines[0][1][1]!r}") from None
    if not -60 <= temperature <= 200:
        raise MeasureError(f"{path}: temperature {temperature:g} C is out of range")
    rows = []
    for number, words in lines[1:]:
        if len(words) != 4 or words[1] not in SLICE_ROLES:
            raise MeasureError(f"{path}:{number}: not a row of slice, role, vds and vdsat: {' '.join(words)[:60]!r}")
        try:
            index, vds, vdsat = int(words[0]), float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of slice, role, vds and vdsat: {' '.join(words)[:60]!r}") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)) or vdsat <= 0:
            raise MeasureError(f"{path}:{number}: vds {vds:g} V or vdsat {vdsat:g} V is not a real operating point")
        rows.append((index, words[1], vds, vdsat))
    return temperature, rows


def headroom_figures(temperature, rows):
    """Per role, the least vds - vdsat in mV and the least vds in kT/q, then the least margin in mV."""
    found = {(index, role) for index, role, _, _ in rows}
    missing = [(index, role) for index in range(SLICES) for role in SLICE_ROLES if (index, role) not in found]
    if missing:
        raise MeasureError(f"no {missing[0][1]} of slice {missing[0][0]} among the rows")
    extra = found - {(index, role) for index in range(SLICES) for role in SLICE_ROLES}
    if extra:
        raise MeasureError(f"row of an unknown slice {min(extra)[0]}")
    thermal = THERMAL_VOLTAGE_PER_KELVIN * (temperature + 273.15)
    for role in SLICE_ROLES:
        taken = [(vds, vdsat) for _, name, vds, vdsat in rows if name == role]
        yield f"{role}_sat_mv", 1e3 * min(vds - vdsat for vds, vdsat in taken)
        yield f"{role}_kt", min(vds for vds, _ in taken) / thermal
    floor = SATURATION_THERMAL_VOLTAGES * thermal
    yield "margin_mv", 1e3 * min(vds - max(vdsat, floor) for _, _, vds, vdsat in rows)


def headroom(folder):
    yield from headroom_figures(*read_headroom(folder / "headroom.txt"))


# ----------------------------------------------------------------------------
# Ripple model from block runs
# ----------------------------------------------------------------------------
# The model's ripple is taken for the largest trimmed offset that the
# vos_trimmed row allows, with Gm1 and Cm from block runs at the corner.
TRIMMED_OFFSET_LIMIT = 2e-3


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"no point at {target:g} Hz, nearest {frequency[index]:g} Hz")
    return values[index]


def ripple_model(folder):
    frequency, (short,) = read_wrdata(folder / "ripple_model_gm1.txt", 1, True)
    gm1 = 2 * abs(at_frequency(frequency, short, CHOP_FREQUENCY))
    frequency, (current,) = read_wrdata(folder / "ripple_model_cm.txt", 1, True)
    held = at_frequency(frequency, current, CHOP_FREQUENCY)
    if held.imag <= 0:
        raise MeasureError("the held outputs draw no capacitive current from the inputs")
    miller = held.imag / (2 * math.pi * CHOP_FREQUENCY)
    yield "gm1_us", gm1 * 1e6
    yield "miller_pf", miller * 1e12
    yield "ripple_pp", slicing.ripple(TRIMMED_OFFSET_LIMIT, gm1, CHOP_FREQUENCY, miller)


BENCHES = {"tb": tb, "stab": stab, "system": system, "headroom": headroom, "ripple_model": ripple_model}


def main(argv):
    if len(argv) != 3 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} FOLDER", file=sys.stderr)
        return 2
    try:
        for name, value in BENCHES[argv[1]](Path(argv[2])):
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
