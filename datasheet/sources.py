# ============================================================================
# sources.py  readers of a sign-off run folder
# ============================================================================
import csv
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


class SourceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables and reports
# ----------------------------------------------------------------------------
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise SourceError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise SourceError(f"{path}:{number}: not a row of {len(VALUES_HEADER)} fields: {','.join(fields)[:60]!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise SourceError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SourceError(f"{path}:{number}: value {fields[2]!r} is not finite")
        rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not rows:
        raise SourceError(f"{path}: no rows")
    return rows


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SourceError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise SourceError(f"{path}: no {key}")
    return report


def read_printed(path, names):
    """The last value printed as name = number for each name, as the benches read their own logs."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    try:
        return trim.values(path.read_text(errors="replace"), names)
    except trim.TrimError as error:
        raise SourceError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Views and conditions
# ----------------------------------------------------------------------------

def netlist_view(path):
    """How a run's cells hold gm1: extracted, from its schematic, or not at all."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\.subckt\s+gm1\s", line, re.IGNORECASE):
            label = lines[index - 1] if index else ""
            return "gm1 extracted" if "extracted" in label.lower() else "schematic"
    return "schematic, without gm1"


def run_condition(path):
    """Process, supply and temperature from a deck's title line."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: no such file")
    first = path.read_text(errors="replace").split("\n", 1)[0]
    match = re.fullmatch(r"\* run at (\w+), ([-0-9.]+) V, ([-0-9.]+) C(, res \w+, cap \w+)?\s*", first)
    if not match:
        raise SourceError(f"{path}: the title line {first[:60]!r} gives no condition")
    return f"{match.group(1)}, {match.group(2)} V, {match.group(3)} C"
