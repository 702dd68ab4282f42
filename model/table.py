# ============================================================================
# table.py  seed records of the model's block runs
# ============================================================================
import math
from numbers import Integral, Real
from dataclasses import dataclass, field
from pathlib import Path

from model.slicing import SLICES

RULE = "# " + "=" * 76


class ModelError(Exception):
    """A model input that is missing, garbled or out of range."""


# ----------------------------------------------------------------------------
# Seed record
# ----------------------------------------------------------------------------
# Values are in SI units. threshold is the comparator's offset referred to the
# gm1 input with all eight slices' Gm1, like the shares of slicing.shares.


@dataclass
class SeedRecord:
    corner: str
    seed: int
    gm1: float
    miller: float
    chop_frequency: float
    threshold: float
    threshold_o1: float
    integration: float
    fixed: float
    vos_untrimmed: float
    offsets: list = field(default_factory=list)
    gains: list = field(default_factory=list)
    vn_50k: float | None = None


UNITS = {
    "gm1":            "S",
    "miller":         "F",
    "chop_frequency": "Hz",
    "threshold":      "V",
    "threshold_o1":   "V",
    "integration":    "ohm",
    "fixed":          "V",
    "vos_untrimmed":  "V",
    "vn_50k":         "V/rtHz",
}
POSITIVE = ("gm1", "miller", "chop_frequency", "integration", "vn_50k")
OPTIONAL = ("vn_50k",)
KEYS = ["corner", "seed", *UNITS]
COLUMNS = ("slice", "offset_V", "gain_S")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def check(record, where="record"):
    """Raise a ModelError unless the record is complete and in range."""
    if not isinstance(record.corner, str) or not record.corner or record.corner.split()[0] != record.corner:
        raise ModelError(f"{where}: corner {record.corner!r} is not one word")
    if not isinstance(record.seed, Integral) or isinstance(record.seed, bool):
        raise ModelError(f"{where}: seed {record.seed!r} is not an integer")
    where = f"{where} (seed {record.seed})"

    for key in UNITS:
        value = getattr(record, key)
        if value is None and key in OPTIONAL:
            continue
        if value is None:
            raise ModelError(f"{where}: {key} is missing")
        if not isinstance(value, Real) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{where}: {key} = {value!r} is not a finite number")
        if key in POSITIVE and value <= 0:
            raise ModelError(f"{where}: {key} = {value!r} must be positive")

    for name in ("offsets", "gains"):
        values = getattr(record, name)
        if len(values) != SLICES:
            raise ModelError(f"{where}: {len(values)} slice {name}, {SLICES} expected")
        if not all(isinstance(value, Real) and math.isfinite(value) for value in values):
            raise ModelError(f"{where}: slice {name} {values!r} are not all finite numbers")
    if not all(gain > 0 for gain in record.gains):
        raise ModelError(f"{where}: every slice gain must be positive, got {record.gains!r}")


def check_unique(records):
    """Raise a ModelError where a corner and seed come twice."""
    seen = set()
    for record in records:
        if (record.corner, record.seed) in seen:
            raise ModelError(f"seed {record.seed} at {record.corner} is given twice")
        seen.add((record.corner, record.seed))


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------


def banner(name, description):
    return [RULE, f"# {name}  {description}", RULE]


def record_lines(record):
    lines = [f"{'corner':<16}= {record.corner}", f"{'seed':<16}= {record.seed}"]
    for key, unit in UNITS.items():
        value = getattr(record, key)
        if value is not None:
            sign = "" if key in POSITIVE else "+"
            lines.append(f"{key:<16}= {value:<{sign}18.9e}{unit}")
    lines.append(f"{COLUMNS[0]:<7}{COLUMNS[1]:<18}{COLUMNS[2]}")
    for index, (offset, gain) in enumerate(zip(record.offsets, record.gains)):
        lines.append(f"{index:<7}{offset:<+18.9e}{gain:.9e}")
    return lines


def write_table(path, records, program, notes=()):
    """Write seed records under a banner naming the program; notes go below it."""
    records = [as_record(record) for record in records]
    if not records:
        raise ModelError(f"{path}: no seed records to write")
    for record in records:
        check(record, str(path))
    check_unique(records)

    lines = banner(Path(path).name, f"slice offsets and gains, written by {program}")
    lines += [f"# {note}" for note in notes]
    for record in records:
        lines += [""] + record_lines(record)
    Path(path).write_text("\n".join(lines) + "\n")


def write_seed(path, record, program="benches/model.py"):
    """Write one seed's record to its own table."""
    write_table(path, [record], program)


def as_record(record):
    if isinstance(record, SeedRecord):
        return record
    try:
        return SeedRecord(**record)
    except TypeError as error:
        raise ModelError(f"not a seed record: {error}") from None


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
# A record is its key lines, then the column heading and one row a slice. A key
# line after the rows starts the next record. Lines from # on are comments.


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not finite")
    return value


def header_value(key, text, where):
    words = text.split()
    if key == "corner":
        if len(words) != 1:
            raise ModelError(f"{where}: corner {text!r} is not one word")
        return words[0]
    if key == "seed":
        if len(words) != 1 or not words[0].lstrip("+-").isdigit():
            raise ModelError(f"{where}: seed {text!r} is not an integer")
        return int(words[0])
    if not 1 <= len(words) <= 2:
        raise ModelError(f"{where}: {key} {text!r} is not a number and a unit")
    if len(words) == 2 and words[1] != UNITS[key]:
        raise ModelError(f"{where}: {key} is in {words[1]}, {UNITS[key]} expected")
    return number(words[0], where)


def finish(header, rows, where):
    for key in KEYS:
        if key not in header and key not in OPTIONAL:
            raise ModelError(f"{where}: key {key} is missing")
    label = f"{where} (seed {header['seed']})"
    if len(rows) != SLICES:
        raise ModelError(f"{label}: {len(rows)} slice rows, {SLICES} expected")
    if sorted(index for index, _, _ in rows) != list(range(SLICES)):
        raise ModelError(f"{label}: slices {[index for index, _, _ in rows]} are not 0 to {SLICES - 1} once each")
    rows = sorted(rows)
    record = SeedRecord(**header, offsets=[row[1] for row in rows], gains=[row[2] for row in rows])
    check(record, where)
    return record


def parse(text, where):
    """Seed records of one table's text."""
    records, header, rows, in_rows = [], {}, [], False
    for number_of_line, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        at = f"{where}:{number_of_line}"

        if "=" in line:
            if in_rows:
                records.append(finish(header, rows, at))
                header, rows, in_rows = {}, [], False
            key, _, value = (part.strip() for part in line.partition("="))
            if key not in KEYS:
                raise ModelError(f"{at}: unknown key {key!r}")
            if key in header:
                raise ModelError(f"{at}: {key} given twice in one record")
            header[key] = header_value(key, value, at)
            continue

        words = line.split()
        if tuple(words) == COLUMNS:
            if in_rows or not header:
                raise ModelError(f"{at}: column heading without a record header above it")
            in_rows = True
            continue
        if not in_rows:
            raise ModelError(f"{at}: unparsed line {raw.strip()!r}")
        if len(words) != 3 or not words[0].isdigit():
            raise ModelError(f"{at}: slice row {raw.strip()!r} is not slice, offset and gain")
        rows.append((int(words[0]), number(words[1], at), number(words[2], at)))

    if header or rows:
        if not in_rows:
            raise ModelError(f"{where}: record header without slice rows")
        records.append(finish(header, rows, where))
    if not records:
        raise ModelError(f"{where}: no seed records")
    return records


def read_table(paths):
    """Seed records from one table file or several."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    paths = list(paths)
    if not paths:
        raise ModelError("no model table given")

    records = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"model table {path} is missing")
        records += parse(path.read_text(), str(path))
    check_unique(records)
    return records
