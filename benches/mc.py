# ============================================================================
# mc.py  offset table over seeds, supply and temperature
# ============================================================================
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
SUPPLIES      = [1.62, 1.8, 1.98]
TEMPERATURES  = [-40, 27, 125]
CONDITIONS    = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
NAMES         = [f"{vdd:g}V {temp:g}C" for vdd, temp in CONDITIONS]
STATES        = ["untrimmed", "trimmed"]
MICROVOLTS    = 1e6
COLUMN        = 12


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# One seed
# ----------------------------------------------------------------------------

def run_seed(folder, library, netlist, corner, seed):
    """The code at 27 C and 1.8 V, then both offsets at every condition, into offsets.json."""
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "offsets.json"
    result.unlink(missing_ok=True)
    start = time.monotonic()
    record = {"corner": corner, "seed": seed, "code": None, "wrong": None, "late": None,
              "untrimmed": {}, "trimmed": {}, "failures": {}}
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {library} {corner}_mm", f".option seed={seed}", *trim.TRIM_CONDITION, ""]))

    # Search
    run = None
    try:
        run = trim.Run(folder, header, netlist)
        record["code"], record["wrong"], record["late"] = trim.trim(run)
    except (trim.TrimError, measure.MeasureError, OSError) as error:
        record["failures"]["search"] = str(error)

    # Offsets
    for (vdd, temp), condition in zip(CONDITIONS, NAMES):
        for state in STATES:
            record[state][condition] = None
        if run is None or record["code"] is None:
            for state in STATES:
                record["failures"][f"{state} {condition}"] = ("no code, the search failed" if run
                                                              else "the bench could not be set up")
            continue
        try:
            found = trim.static_offsets(run, [0, record["code"]], vdd, f"{vdd:g}V_{temp:g}C",
                                        [f".temp {temp}", f".param vdd={vdd}"])
            for state, reading in zip(STATES, found):
                record[state][condition] = reading["offset"]
        except (trim.TrimError, OSError) as error:
            for state in STATES:
                record["failures"][f"{state} {condition}"] = str(error)

    record["seconds"] = round(time.monotonic() - start)
    result.write_text(json.dumps(record, indent=1) + "\n")
    return record


def failed_seed(corner, seed, reason):
    return {"corner": corner, "seed": seed, "code": None, "wrong": None, "late": None, "seconds": None,
              "untrimmed": {condition: None for condition in NAMES},
              "trimmed": {condition: None for condition in NAMES}, "failures": {"seed": reason}}


# ----------------------------------------------------------------------------
# Reading a seed back
# ----------------------------------------------------------------------------

def load_seed(path):
    """A seed's record; a value that is neither a number nor a failure with its reason fails."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise TableError(f"{path}: not a record")
    for key in ("corner", "seed", "code", "wrong", "late", "seconds", *STATES, "failures"):
        if key not in record:
            raise TableError(f"{path}: no {key}")
    if not isinstance(record["failures"], dict):
        raise TableError(f"{path}: failures is not a table")
    for state in STATES:
        for condition in NAMES:
            if condition not in record[state]:
                raise TableError(f"{path}: no {state} offset at {condition}")
            value = record[state][condition]
            if value is None:
                if f"{state} {condition}" not in record["failures"] and "seed" not in record["failures"]:
                    raise TableError(f"{path}: {state} offset at {condition} failed with no reason")
            elif not is_number(value):
                raise TableError(f"{path}: {state} offset at {condition} is {value!r}, not a number")
    return record


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def rms(values):
    if not values:
        raise TableError("no values for an RMS")
    if not all(is_number(value) for value in values):
        raise TableError(f"an RMS over a value that is not a number: {values!r}")
    return math.sqrt(sum(value * value for value in values) / len(values))


def worst(values):
    """The offset of largest magnitude, with its sign."""
    if not values:
        raise TableError("no values for a worst")
    if not all(is_number(value) for value in values):
        raise TableError(f"a worst over a value that is not a number: {values!r}")
    return max(values, key=abs)


def ratio(untrimmed, trimmed):
    if not (is_number(untrimmed) and is_number(trimmed)) or untrimmed < 0 or trimmed <= 0:
        raise TableError(f"no ratio of {untrimmed!r} to {trimmed!r}")
    return untrimmed / trimmed


def over_seeds(records, state, condition, statistic):
    """The statistic over every seed, or None where any seed failed."""
    values = [record[state][condition] for record in records]
    if any(value is None for value in values):
        return None
    return statistic(values)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def cell(value, form, scale=1.0):
    return f"{'failed' if value is None else format(value * scale, form):>{COLUMN}}"


def offset_rows(records, state):
    rows = []
    for record in records:
        search = ""
        if state == "trimmed":
            search = "".join(f"{'-' if record[key] is None else record[key]:>6}" for key in ("code", "wrong", "late"))
        values = "".join(cell(record[state][condition], "+.1f", MICROVOLTS) for condition in NAMES)
        rows.append(f"{record['seed']:<8}{search}{values}")

    # Over the seeds
    pad = " " * 18 if state == "trimmed" else ""
    for name, statistic, form in (("RMS", rms, ".1f"), ("worst", worst, "+.1f")):
        values = [over_seeds(records, state, condition, statistic) for condition in NAMES]
        rows.append(f"{name:<8}{pad}" + "".join(cell(value, form, MICROVOLTS) for value in values))
    return rows


def ratio_row(records):
    values = []
    for condition in NAMES:
        untrimmed = over_seeds(records, "untrimmed", condition, rms)
        trimmed = over_seeds(records, "trimmed", condition, rms)
        values.append(None if untrimmed is None or trimmed is None else ratio(untrimmed, trimmed))
    return f"{'ratio':<8}{' ' * 18}" + "".join(cell(value, ".2f") for value in values)


def table(records):
    """The text table, a block of seeds for each process corner, and the failures with their reasons."""
    if not records:
        raise TableError("no seeds to tabulate")
    heading = "".join(f"{condition:>{COLUMN}}" for condition in NAMES)
    lines = []
    corners = list(dict.fromkeys(record["corner"] for record in records))
    for corner in corners:
        block = [record for record in records if record["corner"] == corner]
        lines += [f"{corner}, untrimmed first-stage offset in uV, code 0", "", f"{'seed':<8}{heading}",
                  *offset_rows(block, "untrimmed"), ""]
        lines += [f"{corner}, trimmed first-stage offset in uV, code found at 27 C and 1.8 V", "",
                  f"{'seed':<8}{'code':>6}{'wrong':>6}{'late':>6}{heading}",
                  *offset_rows(block, "trimmed"), ratio_row(block), ""]

    lines += ["Wall time of each seed in seconds", "", f"{'corner':<8}{'seed':<6}{'seconds':>8}"]
    for record in records:
        seconds = "failed" if record["seconds"] is None else record["seconds"]
        lines.append(f"{record['corner']:<8}{record['seed']:<6}{seconds:>8}")
    lines.append("")

    failures = [f"{record['corner']} seed {record['seed']}, {key}: {reason}"
                for record in records for key, reason in record["failures"].items()]
    lines += ["Failures", "", *(failures or ["none"]), ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="offset table over seeds, supply and temperature")
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--library", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--seeds", nargs="+", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    found = parser.parse_args(argv)
    if found.jobs < 1:
        parser.error("--jobs must be at least 1")
    if len(set(found.seeds)) != len(found.seeds) or len(set(found.corners)) != len(found.corners):
        parser.error("a corner or seed is given twice")
    return found


def main(argv=None):
    options = arguments(argv)
    folder = options.folder.resolve()
    runs = [(corner, seed) for corner in options.corners for seed in options.seeds]

    # Seeds in parallel
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        pending = {run: pool.submit(run_seed, folder / f"{run[0]}_seed{run[1]}", options.library.resolve(),
                                    options.netlist.resolve(), *run) for run in runs}
    records = []
    for (corner, seed), future in pending.items():
        try:
            future.result()
            records.append(load_seed(folder / f"{corner}_seed{seed}" / "offsets.json"))
        except Exception as error:  # a seed that crashed stays in the table as failed
            records.append(failed_seed(corner, seed, f"{type(error).__name__}: {error}"))

    text = table(records)
    (folder / "table.txt").write_text(text)
    print(text, end="")
    failed = sum(len(record["failures"]) for record in records)
    if failed:
        print(f"mc.py: {failed} failures, listed above", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
