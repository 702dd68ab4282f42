# ============================================================================
# distortion.py  harmonic distortion of the closed loop
# ============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from datasheet import sources  # noqa: E402


class DistortionError(Exception):
    pass


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
HARMONICS         = 5
SETTLING          = 0.5e-3
SOURCE_AMPLITUDE  = 2e-3
SOURCE_TOLERANCE  = 0.01
SOURCE_THD_LIMIT  = 1e-4
CHOP_FREQUENCY    = measure.CHOP_FREQUENCY
POINTS_PER_CHOP   = 100
CORNERS           = ("tt", "ss_hot", "ss_cold", "ff_cold")
FREQUENCIES       = (500.0, 2000.0)


# ----------------------------------------------------------------------------
# Harmonic fit
# ----------------------------------------------------------------------------
# The output is first averaged over one chopping period, taken exactly over
# the straight segments between ngspice's time points. That nulls the ripple
# at fchop and all its harmonics, which a fit with a drift term would
# otherwise mistake for a slope. The harmonics are then divided by the
# average's own response, sin(x)/x at each harmonic.

def chop_average(time, value, period, grid):
    """Mean of the trace over the chopping period that ends at each grid time."""
    width = np.diff(time)
    slope = np.diff(value) / width
    area = np.concatenate([[0.0], np.cumsum((value[:-1] + value[1:]) / 2 * width)])

    def integral(instants):
        index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
        step = instants - time[index]
        return area[index] + value[index] * step + slope[index] * step ** 2 / 2

    return (integral(grid) - integral(grid - period)) / period


def harmonics(time, value, frequency, chop_frequency=CHOP_FREQUENCY, settling=SETTLING, count=HARMONICS):
    """Amplitudes of the fundamental and harmonics 2 to count, by least squares.

    The fit holds an offset and a linear drift beside the harmonics, over the
    last whole number of signal periods after settling, whose first average
    reaches one chopping period further back.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or len(time) != len(value):
        raise DistortionError("the trace needs two or more points, and as many values as times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DistortionError("the trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise DistortionError("the time points do not rise")
    if not frequency > 0 or not chop_frequency > 0:
        raise DistortionError(f"signal frequency {frequency!r} or chopping frequency {chop_frequency!r} is not positive")
    if abs(chop_frequency / frequency - round(chop_frequency / frequency)) > 1e-9:
        raise DistortionError(f"{chop_frequency:g} Hz is no whole multiple of {frequency:g} Hz, so the ripple would leak")
    chop_period = 1 / chop_frequency
    earliest = max(settling, time[0] + chop_period)
    periods = math.floor((time[-1] - earliest) * frequency + 1e-9)
    if periods < 1:
        raise DistortionError(f"no whole period of {frequency:g} Hz lies between {earliest:g} and {time[-1]:g} s")
    stop = time[-1]
    start = stop - periods / frequency
    points = POINTS_PER_CHOP * round((stop - start) / chop_period)
    grid = np.linspace(start, stop, points, endpoint=False) + (stop - start) / points / 2
    averaged = chop_average(time, value, chop_period, grid)

    omega = 2 * math.pi * frequency
    centre = (start + stop) / 2
    columns = [np.ones_like(grid), grid - centre]
    for order in range(1, count + 1):
        columns += [np.cos(order * omega * (grid - centre)), np.sin(order * omega * (grid - centre))]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), averaged, rcond=None)
    amplitudes = [math.hypot(weights[2 * order], weights[2 * order + 1]) / abs(np.sinc(order * frequency * chop_period))
                  for order in range(1, count + 1)]
    return {"amplitudes": amplitudes, "offset": float(weights[0]), "drift": float(weights[1]),
            "periods": periods, "start": start, "stop": stop}


def thd(amplitudes):
    """Total harmonic distortion of harmonics 2 onwards, as a fraction of the fundamental."""
    if len(amplitudes) < 2:
        raise DistortionError("THD needs the fundamental and at least one harmonic")
    if not amplitudes[0] > 0:
        raise DistortionError("the fundamental is zero")
    return math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0]


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# ----------------------------------------------------------------------------
# One run of the deck
# ----------------------------------------------------------------------------

def signal_frequency(deck):
    """The last fsig that the deck sets, since a repeated .param takes its last value."""
    deck = Path(deck)
    if not deck.is_file():
        raise DistortionError(f"{deck}: no such file")
    found = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            found += re.findall(r"\bfsig\s*=\s*([0-9.eE+-]+)", line)
    if not found:
        raise DistortionError(f"{deck}: no .param fsig")
    try:
        return float(found[-1])
    except ValueError:
        raise DistortionError(f"{deck}: fsig {found[-1]!r} is not a number") from None


def figures(folder, frequency):
    try:
        time, (output, source) = measure.read_wrdata(Path(folder) / "distortion.txt", 2)
    except measure.MeasureError as error:
        raise DistortionError(str(error)) from None
    given = harmonics(time, source, frequency)
    if abs(given["amplitudes"][0] / SOURCE_AMPLITUDE - 1) > SOURCE_TOLERANCE:
        raise DistortionError(f"the source reads {given['amplitudes'][0] * 1e3:.4g} mV at {frequency:g} Hz, "
                              f"not {SOURCE_AMPLITUDE * 1e3:g} mV")
    if thd(given["amplitudes"]) > SOURCE_THD_LIMIT:
        raise DistortionError(f"the source itself reads a THD of {thd(given['amplitudes']):.3g}")
    found = harmonics(time, output, frequency)
    amplitudes = found["amplitudes"]
    yield "frequency", frequency
    yield "periods", found["periods"]
    yield "gain_db", decibels(amplitudes[0] / given["amplitudes"][0])
    yield "fundamental", amplitudes[0]
    for order in range(2, HARMONICS + 1):
        yield f"h{order}_dbc", decibels(amplitudes[order - 1] / amplitudes[0])
    yield "thd", thd(amplitudes)
    yield "thd_db", decibels(thd(amplitudes))
    yield "drift", found["drift"]


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

def read_figures(path):
    """The name = value lines of a post log; anything else on the line fails."""
    path = Path(path)
    if not path.is_file():
        raise DistortionError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise DistortionError(f"{path}:{number}: {line.strip()[:80]}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DistortionError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return found


def case_folder(runs, corner, frequency):
    """The run folder of one corner and frequency, named as signoff names an --at run."""
    found = []
    for folder in Path(runs).iterdir():
        match = re.fullmatch(r"(\w+?)_fsig_([0-9.]+)", folder.name)
        if folder.is_dir() and match and match.group(1) == corner and float(match.group(2)) == frequency:
            found.append(folder)
    if len(found) > 1:
        raise DistortionError(f"{len(found)} run folders of {corner} at {frequency:g} Hz")
    return found[0] if found else None


def wall_time(folder, output):
    """Seconds from the deck to the waveform, or to the log where no waveform was written."""
    deck = folder / "run.sp"
    last = folder / output if (folder / output).is_file() else folder / "run.log"
    if not deck.is_file() or not last.is_file():
        return None
    return last.stat().st_mtime - deck.stat().st_mtime


def last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()] if path.is_file() else []
    return lines[-1][:100] if lines else "nothing"


REQUIRED = ("gain_db", "fundamental", "h2_dbc", "h3_dbc", "h4_dbc", "h5_dbc", "thd", "thd_db")


def case_row(runs, corner, frequency):
    folder = case_folder(runs, corner, frequency)
    row = {"corner": corner, "frequency": frequency, "condition": "", "view": "", "seconds": None, "failure": None}
    if folder is None:
        row["failure"] = "no run folder"
        return row
    row["seconds"] = wall_time(folder, "distortion.txt")
    try:
        row["condition"] = sources.run_condition(folder / "run.sp")
        row["view"] = sources.netlist_view(folder / "cells.spice")
        if not (folder / "distortion.txt").is_file():
            raise DistortionError(f"no waveform, and run.log ends: {last_line(folder / 'run.log')}")
        values = read_figures(folder / "post.log")
        missing = [name for name in REQUIRED if name not in values]
        if missing:
            raise DistortionError(f"{folder.name}/post.log has no {', '.join(missing)}")
        if values.get("frequency", frequency) != frequency:
            raise DistortionError(f"{folder.name} ran at {values['frequency']:g} Hz")
        row.update(values)
    except (DistortionError, sources.SourceError) as error:
        row["failure"] = str(error)
    return row


def table_lines(rows, run, date, commit):
    views = sorted({row["view"] for row in rows if row["view"]})
    lines = [f".. Generated by benches/distortion.py (make distortion) from run {run}, {date}, commit {commit}.",
             "   Do not edit.",
             "",
             f"The next table gives the cases of run {run}, made on {date} at commit {commit} with "
             f"{' and '.join(views) or 'no known view'}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner", "     - Condition", "     - fsig (Hz)", "     - Gain (dB)",
             "     - H2 (dBc)", "     - H3 (dBc)", "     - H4 (dBc)", "     - H5 (dBc)",
             "     - THD (%)", "     - THD (dB)", "     - Wall time (s)"]
    failures = []
    for row in rows:
        seconds = "" if row["seconds"] is None else f"{row['seconds']:.0f}"
        lines += [f"   * - {row['corner']}", f"     - {row['condition'] or '-'}", f"     - {row['frequency']:g}"]
        if row["failure"]:
            lines += ["     - failed", "     -", "     -", "     -", "     -", "     -", "     -", f"     - {seconds}"]
            failures.append(row)
            continue
        lines += [f"     - {row['gain_db']:.3f}"]
        lines += [f"     - {row[f'h{order}_dbc']:.1f}" for order in range(2, HARMONICS + 1)]
        lines += [f"     - {row['thd'] * 100:.4f}", f"     - {row['thd_db']:.1f}", f"     - {seconds}"]
    lines.append("")
    for row in failures:
        lines.append(f"The run at {row['corner']} and {row['frequency']:g} Hz failed: {row['failure']}.")
    if failures:
        lines.append("")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    options = argparse.ArgumentParser(description="harmonic distortion of the closed loop")
    commands = options.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help="figures of one run folder")
    one.add_argument("folder", type=Path)
    every = commands.add_parser("table", help="the results table of every case")
    every.add_argument("runs", type=Path, help="the folder that holds one folder per case")
    every.add_argument("--run", required=True)
    every.add_argument("--date", required=True)
    every.add_argument("--commit", required=True)
    every.add_argument("--out", type=Path, required=True)
    arguments = options.parse_args(argv)
    try:
        if arguments.command == "measure":
            frequency = signal_frequency(arguments.folder / "run.sp")
            for name, value in figures(arguments.folder, frequency):
                print(f"{name} = {value:.6g}")
            return 0
        if not arguments.runs.is_dir():
            raise DistortionError(f"{arguments.runs}: no such folder")
        rows = [case_row(arguments.runs, corner, frequency) for frequency in FREQUENCIES for corner in CORNERS]
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text("\n".join(table_lines(rows, arguments.run, arguments.date, arguments.commit)))
        for row in rows:
            state = f"failed: {row['failure']}" if row["failure"] else f"THD {row['thd'] * 100:.4f}%"
            seconds = "?" if row["seconds"] is None else f"{row['seconds']:.0f} s"
            print(f"{row['corner']:8s} {row['frequency']:6g} Hz  {state}  ({seconds})")
        failed = [row for row in rows if row["failure"]]
        return 1 if failed else 0
    except DistortionError as error:
        print(f"distortion.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
