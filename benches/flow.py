# ============================================================================
# flow.py  trim_ctrl through the flow, then slack and route violations
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CORNERS        = {"slow": "sky130_fd_sc_hd__ss_", "fast": "sky130_fd_sc_hd__ff_"}
RESULTS        = Path("results/sky130hd/trim_ctrl/base")
ROUTE_DRC      = Path("reports/sky130hd/trim_ctrl/base/5_route_drc.rpt")
ROUTE_LOG      = Path("logs/sky130hd/trim_ctrl/base/5_2_route.log")
FINAL_LOG      = Path("logs/sky130hd/trim_ctrl/base/6_report.log")

# report_worst_slack and report_checks print 4 digits here.
SLACK_AGREEMENT = 1e-3


class FlowError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text} is not finite")
    return value


# ----------------------------------------------------------------------------
# Timing report of one corner
# ----------------------------------------------------------------------------

def sections(text):
    """Header lines, then the lines under each '==== NAME' title."""
    found, name = {"header": []}, "header"
    for line in text.splitlines():
        match = re.match(r"^==== (\w+)\s*$", line)
        if match:
            name = match[1]
            if name in found:
                raise FlowError(f"section {name} appears twice")
            found[name] = []
        else:
            found[name].append(line)
    return found


def path_slacks(lines, section):
    """Every path's slack in a report_checks section, checked against its verdict."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = re.match(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", line)
        if not match:
            raise FlowError(f"{section}: unread slack line '{line.strip()}'")
        value = number(match[1], section)
        if (value < 0) != (match[2] == "VIOLATED"):
            raise FlowError(f"{section}: slack {value} marked {match[2]}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{section}: no timed path")
    return slacks


def worst_slacks(text, corner):
    """Worst setup and hold slack in ns from a report of flow/timing.tcl."""
    found = sections(text)
    header = {line.split(" ", 1)[0]: line.split(" ", 1)[1] for line in found["header"] if " " in line}
    if header.get("corner") != corner:
        raise FlowError(f"report is of corner {header.get('corner')}, not {corner}")
    if not header.get("liberty", "").startswith(CORNERS[corner]):
        raise FlowError(f"{corner} corner timed with {header.get('liberty')}")
    for name in ("setup", "hold", "worst"):
        if name not in found:
            raise FlowError(f"{corner}: no {name} section")

    summary = {}
    for line in found["worst"]:
        match = re.match(r"^worst slack (max|min) (\S+)\s*$", line)
        if match:
            summary[match[1]] = number(match[2], f"{corner} worst slack {match[1]}")
        elif line.strip():
            raise FlowError(f"{corner}: unread line '{line.strip()}'")

    result = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        worst = min(path_slacks(found[check], f"{corner} {check}"))
        if delay not in summary:
            raise FlowError(f"{corner}: no worst {check} slack")
        if abs(summary[delay] - worst) > SLACK_AGREEMENT:
            raise FlowError(f"{corner}: worst {check} slack {summary[delay]} but worst path {worst}")
        result[check] = worst
    return result["setup"], result["hold"]


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def route_violations(report, log):
    """Violations in the detailed router's DRC report, which its log's last count must match."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif not (re.match(r"^\tsrcs: ", line) or re.match(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$", line) or not line.strip()):
            raise FlowError(f"route DRC report: unread line '{line.strip()}'")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise FlowError("route log gives no violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"route DRC report lists {count} violations, the route log {totals[-1]}")
    return count


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

def size(log):
    """Cells other than fill and taps, and the design area in um2, from the final report."""
    table, inside = {}, False
    for line in log.splitlines():
        if line.startswith("Cell type report:"):
            table, inside = {}, True
            continue
        match = re.match(r"^\s+([A-Z][\w -]*?)\s+(\d+)\s+([\d.]+)\s*$", line)
        if inside and match:
            table[match[1]] = int(match[2])
        elif inside:
            inside = False
    area = re.findall(r"^Design area (\S+) um\^2", log, re.M)
    if "Total" not in table or not area:
        raise FlowError("final report gives no cell count or design area")
    cells = table["Total"] - table.get("Fill cell", 0) - table.get("Tap cell", 0)
    return cells, number(area[-1], "design area")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


def figures(folder):
    result = {}
    for corner in CORNERS:
        setup, hold = worst_slacks(read_text(folder / "timing" / f"{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    result["route_drc_violations"] = route_violations(read_text(folder / ROUTE_DRC), read_text(folder / ROUTE_LOG))
    return result


def main(argv):
    options = argparse.ArgumentParser(description="trim_ctrl through the flow, then slack and route violations")
    options.add_argument("--reports", type=Path, help="read the reports of a finished flow in this folder, run nothing")
    arguments = options.parse_args(argv)
    try:
        if arguments.reports:
            folder = arguments.reports
        else:
            folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
            run = subprocess.run([str(ROOT / "flow/flow.sh"), str(folder)], cwd=ROOT)
            if run.returncode != 0:
                raise FlowError(f"flow.sh ended with status {run.returncode}")
        result = figures(folder)
        lines = [f"{name} = {value:.4f}" for name, value in result.items() if name != "route_drc_violations"]
        lines.append(f"route_drc_violations = {result['route_drc_violations']}")
        if arguments.reports:
            cells, area = size(read_text(folder / FINAL_LOG))
            lines += [f"cells = {cells}", f"design_area_um2 = {area:g}"]
        print("\n".join(lines))
    except (FlowError, KeyError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
