# ============================================================================
# tables.py  datasheet tables from a sign-off run
# ============================================================================
import math
import re
import tomllib
from pathlib import Path

from datasheet import sources
from datasheet.sources import SourceError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/hammer_slice.limits.toml"
CONFIG = ROOT / "signoff/hammer_slice.toml"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SEEDS = range(1, 17)

# The specification's stretch row for the offset ratio, which the limits file
# prints as a goal without a bound.
STRETCH_RATIO = 4.0

# Rows of the logic bench and the flow, which a run may not hold yet
LATE_ROWS = ("logic_failures", "logic_cases", "logic_reset_unknown", "flow_setup_slack_slow",
             "flow_hold_slack_slow", "flow_setup_slack_fast", "flow_hold_slack_fast", "flow_drc")
NOT_IN_RUN = "not in this run"


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def read_limits(*paths):
    """Spec rows by name and goals by figure, from the configuration and the files it includes."""
    specs, goals = {}, {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SourceError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise SourceError(f"{path}: not TOML ({error})") from None
        for row in data.get("spec", []):
            specs[row["name"]] = row
        for goal in data.get("goal", []):
            goals[goal["figure"]] = goal
    if not specs:
        raise SourceError("no [[spec]] rows in " + ", ".join(str(path) for path in paths))
    return specs, goals


# ----------------------------------------------------------------------------
# Worst and typical figures
# ----------------------------------------------------------------------------

def margin(value, low=None, high=None, worse=None):
    """A key that is least for the worst value: distance to the nearer limit, or the value itself."""
    if low is not None and high is not None:
        return min(value - low, high - value)
    if low is not None:
        return value - low
    if high is not None:
        return high - value
    if worse == "high":
        return -value
    if worse == "low":
        return value
    raise ValueError("a row without a limit needs the direction in which it is worse")


def worst(values, low=None, high=None, worse=None):
    """The (where, value) pair nearest its limit or furthest beyond it; the first one on a tie."""
    if not values:
        raise SourceError("no values to pick the worst from")
    return min(values, key=lambda item: margin(item[1], low, high, worse))


def at_typical(where):
    return where == "tt" or where.startswith("tt ") or where.startswith("tt,")


def place(where):
    """The corner, seed or condition of a value, as the datasheet writes it."""
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    if match:
        return f"{match.group(1)}, seed {match.group(2)}"
    match = re.fullmatch(r"(\w+), mean of (\d+) samples", where)
    if match:
        return f"{match.group(1)}, {match.group(2)} seeds"
    settings = dict(re.findall(r"(\w+)=([-0-9.]+)", where))
    if settings:
        corner = where.split()[0]
        return f"{corner} at {settings.get('vdd', '?')} V, {settings.get('temp', '?')} C"
    return where


# ----------------------------------------------------------------------------
# One sign-off run
# ----------------------------------------------------------------------------

class Run:
    """The figures, views and logs of a sign-off folder that holds hammer_slice/ and gm1/."""

    def __init__(self, folder, name):
        self.folder = Path(folder)
        self.name = name
        self.main = self.folder / "hammer_slice"
        self.block = self.folder / "gm1"
        for needed in (self.main / "report.json", self.main / "spec/values.csv",
                       self.block / "report.json", self.block / "spec/values.csv"):
            if not needed.is_file():
                raise SourceError(f"{needed}: no such file, so {self.folder} holds no whole sign-off run")
        self.report = sources.read_report(self.main / "report.json")
        self.block_report = sources.read_report(self.block / "report.json")
        self.values = sources.read_values(self.main / "spec/values.csv")
        self.block_values = sources.read_values(self.block / "spec/values.csv")
        self._views = {}

    def rows(self, name, block=False):
        return [(where, value) for row, where, value, _, _ in (self.block_values if block else self.values) if row == name]

    def figure(self, name):
        figures = self.report["figures"]
        if name not in figures:
            raise SourceError(f"{self.main / 'report.json'}: no figure {name}")
        return float(figures[name])

    def status(self, name):
        """signoff's word on a row or goal: met, missed, pending or none."""
        for check in ("spec", "goals"):
            for item in self.report["checks"].get(check, {}).get("items", []):
                if item.get("name") == name:
                    if item.get("status") == "pass":
                        return "met"
                    return "pending" if item.get("pending") else "missed"
        return ""

    def stretch_status(self, spec):
        """signoff's status of a stretch row, from its table, where rows go by their description."""
        table = self.main / "spec/table.md"
        if not table.is_file():
            raise SourceError(f"{table}: no such file")
        for line in table.read_text().splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] == spec.get("about"):
                if cells[7].startswith("met"):
                    return "stretch, met"
                if cells[7].startswith("measured"):
                    return "reported"
                return f"stretch, {cells[7]}"
        raise SourceError(f"{table}: no row of {spec['name']}")

    def bench_folders(self, bench):
        folder = self.main / "spec" / bench
        found = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not found:
            raise SourceError(f"{folder}: no run folders of bench {bench}")
        return found

    def view(self, bench):
        """How every run of a bench held gm1; runs that disagree fail."""
        if bench not in self._views:
            views = {sources.netlist_view(folder / "cells.spice") for folder in self.bench_folders(bench)}
            if len(views) != 1:
                raise SourceError(f"the runs of bench {bench} hold gm1 in more than one view: {', '.join(sorted(views))}")
            self._views[bench] = views.pop()
        return self._views[bench]

    def printed(self, bench, run, log, names=()):
        return sources.read_printed(self.main / "spec" / bench / run / log, names)


# ----------------------------------------------------------------------------
# Rows of the electrical characteristics
# ----------------------------------------------------------------------------
# Each row names its source, its unit as printed and the scale from the run's
# unit. A row without a limit names the direction in which it is worse.

class Row:
    def __init__(self, label, kind, name, unit, scale=1.0, digits=3, worse=None, view=None, low=None, high=None,
                 limit_unit=None, limit_scale=None):
        self.label, self.kind, self.name = label, kind, name
        self.unit, self.scale, self.digits = unit, scale, digits
        self.worse, self.view, self.low, self.high = worse, view, low, high
        self.limit_unit = unit if limit_unit is None else limit_unit
        self.limit_scale = scale if limit_scale is None else limit_scale


CHARACTERISTICS = (
    ("The offset rows, over 16 seeds at every corner, are given first.", (
        Row("Offset ratio, untrimmed to trimmed RMS, 16 seeds", "goal", "offset_ratio", "", digits=2),
        Row("Worst trimmed first-stage offset, 16 seeds", "spec", "vos_trimmed", "uV", 1e6, 1),
        Row("Untrimmed first-stage offset, RMS of 16 seeds", "rms", "vos_untrimmed_ms", "uV", 1e6, 1, worse="high"),
        Row("Trimmed first-stage offset, RMS of 16 seeds", "rms", "vos_trimmed_ms", "uV", 1e6, 1, worse="high"),
        Row("Output ripple at fchop, worst of 16 trimmed seeds", "spec", "ripple", "mV", 1e3, 2),
    )),
    ("The closed-loop rows follow, with the choppers static for the phase margins.", (
        Row("Closed-loop gain at 500 Hz", "spec", "gain", "dB", 1.0, 3),
        Row("Phase margin, differential loop", "spec", "pm_diff", "deg", 1.0, 1),
        Row("Phase margin, cmfb1, eight slices", "spec", "pm_cm1", "deg", 1.0, 1),
        Row("Phase margin, cmfb1, one slice, Cm out", "spec", "pm_cm1_trim1", "deg", 1.0, 1),
        Row("Phase margin, cmfb1, two slices, Cm out", "spec", "pm_cm1_trim2", "deg", 1.0, 1),
        Row("Phase margin, cmfb1, four slices, Cm out", "spec", "pm_cm1_trim4", "deg", 1.0, 1),
        Row("Phase margin, cmfb2, lower of normal and trim mode", "spec", "pm_cm2", "deg", 1.0, 1),
        Row("Input noise at 50 kHz", "spec", "noise", "nV/rtHz", 1e9, 1,
            view="{view}, .noise estimate with the choppers static"),
        Row("Supply current", "spec", "idd", "uA", 1e6, 2),
    )),
    ("The next rows come from the whole circuit, from power-up through its own trim to closed loop.", (
        Row("Gain at 500 Hz after power-up and the on-chip trim, tt", "spec", "function_tt", "dB", 1.0, 3),
        Row("Gain at 500 Hz after power-up and the on-chip trim", "spec", "function", "dB", 1.0, 3),
        Row("Output common mode minus VDD/2, 200 us after the supply ramp", "spec", "startup_cm", "mV", 1e3, 2),
        Row("Output ripple at fchop after DONE, found code", "spec", "function_ripple", "mV", 1e3, 2),
        Row("Output ripple at fchop, 200 us after the supply ramp", "spec", "startup_ripple", "mV", 1e3, 3),
        Row("Differential output over one chopping period, same instant", "spec", "startup_diff", "uV", 1e6, 2,
            limit_unit="mV", limit_scale=1e3),
    )),
    ("The rows of the decision path hold the trim search and the comparator at rest.", (
        Row("Wrong decisions of the trim search, 16 seeds", "spec", "trim_wrong_decisions", "", 1.0, 0),
        Row("Late decisions of the trim search, 16 seeds", "spec", "trim_late_decisions", "", 1.0, 0),
        Row("Wrong decisions, power-up to closed loop", "spec", "system_wrong_decisions", "", 1.0, 0),
        Row("Late latch changes, power-up to closed loop", "spec", "system_late_decisions", "", 1.0, 0),
        Row("Decision path current, TEST low, trim clock low", "spec", "decision_path_idd_clock_low", "nA", 1e9, 2),
        Row("Decision path current, TEST low, trim clock high", "spec", "decision_path_idd_clock_high", "nA", 1e9, 2),
        Row("Decision path current after DONE, trim clock low", "spec", "decision_path_idd_done_clock_low", "nA", 1e9, 2),
        Row("Decision path current after DONE, trim clock high", "spec", "decision_path_idd_done_clock_high", "nA", 1e9, 2),
        Row("Largest node distance from its rail, TEST low, clock low", "spec", "decision_path_rail_clock_low", "uV", 1e6, 3,
            limit_unit="mV", limit_scale=1e3),
        Row("Largest node distance from its rail, TEST low, clock high", "spec", "decision_path_rail_clock_high", "uV", 1e6, 3,
            limit_unit="mV", limit_scale=1e3),
        Row("Largest node distance from its rail after DONE, clock low", "spec", "decision_path_rail_done_clock_low", "uV", 1e6, 3,
            limit_unit="mV", limit_scale=1e3),
        Row("Largest node distance from its rail after DONE, clock high", "spec", "decision_path_rail_done_clock_high", "uV", 1e6, 3,
            limit_unit="mV", limit_scale=1e3),
        Row("Latch output after one comparison, before arm falls", "spec", "decision_path_set_before_reset", "V", 1.0, 2),
    )),
    ("Headroom of the slice devices and the model's own rows are given next.", (
        Row("Least vds over max(vdsat, 4 kT/q), slice devices", "spec", "headroom", "mV", 1.0, 1),
        Row("The same at ff, 1.62 V, 125 C", "spec", "headroom_fast_hot", "mV", 1.0, 2),
        Row("Model ripple of a 2 mV trimmed offset, block runs", "spec", "ripple_model", "mV", 1e3, 1,
            view="model on block runs, {view}"),
        Row("Model ratio against the transistors' ratio at tt", "goal", "model_agreement", "%", 100.0, 1,
            view="model against {view}"),
        Row("Untrimmed mean square, model bench against trim bench", "goal", "model_draws", "%", 100.0, 4,
            view="{view}"),
    )),
    ("The stretch rows of the specification are printed and gate nothing.", (
        Row("Offset ratio, stretch", "goal", "offset_ratio", "", digits=2, low=STRETCH_RATIO),
        Row("Input noise at 50 kHz, stretch", "spec", "noise_stretch", "nV/rtHz", 1e9, 1,
            view="{view}, .noise estimate with the choppers static"),
    )),
)

LOGIC_ROWS = (
    Row("Self-checking bench failures against the reference search", "spec", "logic_failures", "", 1.0, 0),
    Row("Random slice-offset sets checked", "spec", "logic_cases", "", 1.0, 0),
    Row("Output bits unknown after reset, Icarus", "spec", "logic_reset_unknown", "", 1.0, 0),
    Row("Setup slack, slow corner, 5% derate", "spec", "flow_setup_slack_slow", "ns", 1.0, 3),
    Row("Hold slack, slow corner, 5% derate", "spec", "flow_hold_slack_slow", "ns", 1.0, 3),
    Row("Setup slack, fast corner, 5% derate", "spec", "flow_setup_slack_fast", "ns", 1.0, 3),
    Row("Hold slack, fast corner, 5% derate", "spec", "flow_hold_slack_fast", "ns", 1.0, 3),
    Row("Violations left by the detailed router", "spec", "flow_drc", "", 1.0, 0),
)

BENCH_OF_GOAL = {"offset_ratio": "trim", "model_agreement": "model", "model_draws": "model"}


def number(value, digits):
    return f"{value:.{digits}f}"


def limit_text(low, high, unit, scale, digits):
    suffix = f" {unit}" if unit else ""
    shown = lambda value: f"{value * scale:.{digits}f}".rstrip("0").rstrip(".") if digits else f"{value * scale:.0f}"
    if low is not None and high is not None:
        return f"{shown(low)} to {shown(high)}{suffix}"
    if low is not None:
        return f"min {shown(low)}{suffix}"
    if high is not None:
        return f"max {shown(high)}{suffix}"
    return "none"


def resolve(run, row, specs, goals):
    """Values, limits, view and status of one datasheet row."""
    low, high, status = row.low, row.high, ""
    if row.kind == "spec":
        if row.name not in specs:
            raise SourceError(f"no row {row.name} in the limits")
        spec = specs[row.name]
        values = run.rows(row.name)
        if low is None and high is None:
            low, high = spec.get("min"), spec.get("max")
        bench = spec["figure"].split(".")[0]
        status = run.status(row.name) or (run.stretch_status(spec) if spec.get("stretch") else "")
    elif row.kind == "rms":
        values = []
        for corner in CORNERS:
            found = run.rows(f"{row.name}_{corner}")
            if len(found) != 1:
                raise SourceError(f"{len(found)} values of {row.name}_{corner} in the run, one expected")
            values.append((corner, math.sqrt(found[0][1])))
        bench, status = "trim", "reported"
    elif row.name == "offset_ratio":
        values = [(corner, run.figure(f"offset_ratio_{corner}")) for corner in CORNERS]
        if low is None:
            low = min(goals[f"offset_ratio_{corner}"]["min"] for corner in CORNERS)
            status = "met" if all(run.status(f"offset_ratio_{corner}") == "met" for corner in CORNERS) else "missed"
        else:
            # signoff prints this ratio without a bound, so the stretch row is judged here.
            least = min(value for _, value in values)
            status = "stretch, met" if least >= low else "stretch, missed"
        bench = "trim"
    else:
        goal = goals.get(row.name)
        if goal is None:
            raise SourceError(f"no goal {row.name} in the limits")
        values = [("tt", run.figure(row.name))]
        low, high = goal.get("min"), goal.get("max")
        bench, status = BENCH_OF_GOAL[row.name], run.status(row.name)
    return values, low, high, bench, status


def characteristic(run, row, specs, goals):
    """One line of the table: label, limit, typical, worst, where, view, run, status."""
    values, low, high, bench, status = resolve(run, row, specs, goals)
    if not values:
        if row.name in LATE_ROWS:
            return [row.label, limit_text(low, high, row.limit_unit, row.limit_scale, row.digits), NOT_IN_RUN, NOT_IN_RUN, "",
                    "", run.name, status or "not run"]
        raise SourceError(f"the run holds no value of row {row.name}")
    worse = row.worse
    where, value = worst(values, low, high, worse)
    typical = [item for item in values if at_typical(item[0])]
    typical_text = number(worst(typical, low, high, worse)[1] * row.scale, row.digits) if typical else "-"
    view = (row.view or "{view}").format(view=view_of(run, bench))
    unit = f" {row.unit}" if row.unit else ""
    return [row.label, limit_text(low, high, row.limit_unit, row.limit_scale, row.digits), typical_text + unit if typical else "-",
            number(value * row.scale, row.digits) + unit, place(where), view, run.name, status]


def view_of(run, bench):
    if bench in ("logic", "flow"):
        return "RTL" if bench == "logic" else "trim_ctrl routed"
    return run.view(bench)


HEADER = ["Parameter", "Limit", "Typical", "Worst", "At", "View", "Run", "Sign-off"]


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return text + [""]


def generated(run, what):
    return [f".. Generated by {what} from sign-off run {run.name}.", "   Do not edit.", ""]


def characteristics_rst(run, specs, goals):
    text = generated(run, "python3 -m datasheet (make datasheet)")
    for sentence, rows in CHARACTERISTICS:
        text += [sentence, ""]
        text += list_table(HEADER, [characteristic(run, row, specs, goals) for row in rows], [30, 10, 10, 10, 10, 14, 8, 8])
    return text


# The logic rows sit at tt in the run, but no analog corner bears on them. The
# flow rows name the Liberty view that they were timed with.
LOGIC_PLACE = {"logic": "no corner", "flow_drc": "routed block",
               "slow": "ss, 1.60 V, 100 C Liberty", "fast": "ff, 1.95 V, -40 C Liberty"}


def logic_place(name):
    if name.startswith("logic_"):
        return LOGIC_PLACE["logic"]
    if name == "flow_drc":
        return LOGIC_PLACE["flow_drc"]
    return LOGIC_PLACE[name.rsplit("_", 1)[1]]


def logic_rst(run, specs, goals):
    lines = []
    for row in LOGIC_ROWS:
        line = characteristic(run, row, specs, goals)
        if line[4]:
            line[4] = logic_place(row.name)
        lines.append(line)
    return generated(run, "python3 -m datasheet (make datasheet)") + list_table(HEADER, lines, [30, 10, 10, 10, 10, 14, 8, 8])


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

MODEL_FIGURES = ("code_model", "code_ideal", "code_transistor", "vos_untrimmed", "vos_trimmed")
TRIM_FIGURES = ("code", "vos_untrimmed", "vos_trimmed_signed")


def seed_figures(run, bench, corner, names):
    return {seed: run.printed(bench, f"{corner}_sample_{seed}", "command.log", names) for seed in SEEDS}


def model_rst(run):
    model = seed_figures(run, "model", "tt", MODEL_FIGURES)
    trim = seed_figures(run, "trim", "tt", TRIM_FIGURES)
    lines = []
    for seed in SEEDS:
        found, taken = model[seed], trim[seed]
        lines.append([str(seed), f"{found['vos_untrimmed'] * 1e6:+.1f}", f"{found['code_model']:.0f}",
                      f"{found['code_ideal']:.0f}", f"{found['code_transistor']:.0f}", f"{taken['code']:.0f}",
                      f"{found['vos_trimmed'] * 1e6:.1f}", f"{abs(taken['vos_trimmed_signed']) * 1e6:.1f}"])
    header = ["Seed", "Untrimmed (uV)", "Model code", "Ideal code", "Transistor code, model bench",
              "Trim bench code", "Model trimmed (uV)", "Trim bench trimmed (uV)"]
    text = generated(run, "python3 -m datasheet (make datasheet)")
    text += [f"The model bench and the trim bench ran with {view_of(run, 'model')}.", ""]
    text += list_table(header, lines)
    same = sum(model[seed]["code_model"] == model[seed]["code_transistor"] for seed in SEEDS)
    ratios = [["Model ratio, model_ratio_tt", f"{run.figure('model_ratio_tt'):.3f}"],
              ["Transistor ratio, offset_ratio_tt", f"{run.figure('offset_ratio_tt'):.3f}"],
              ["Model against transistors", f"{run.figure('model_agreement') * 100:.1f}% (max 20%)"],
              ["Seeds whose model code is the transistor code", f"{same} of {len(SEEDS)}"]]
    text += ["The two ratios at tt, untrimmed to trimmed RMS over the 16 seeds:", ""]
    text += list_table(["Figure", "Value"], ratios)
    return text


# ----------------------------------------------------------------------------
# Fuse codes
# ----------------------------------------------------------------------------

def fuse_text(code):
    """FLP[7:0] as make trim prints it, FLP7 first, then hexadecimal."""
    if code != int(code) or not 0 <= code <= 255:
        raise SourceError(f"code {code!r} is not an 8-bit code")
    code = int(code)
    return f"{code:08b} (0x{code:02X})"


def codes_rst(run):
    found = {corner: seed_figures(run, "trim", corner, ("code",)) for corner in CORNERS}
    lines = [[str(seed)] + [fuse_text(found[corner][seed]["code"]) for corner in CORNERS] for seed in SEEDS]
    text = generated(run, "python3 -m datasheet (make datasheet)")
    return text + list_table(["Seed"] + [f"{corner}" for corner in CORNERS], lines)


# ----------------------------------------------------------------------------
# Gain, layout and run
# ----------------------------------------------------------------------------

def gain_rst(run, bandwidths):
    """Static and chopped gain at each corner; bandwidths are the -3 dB points of the AC decks."""
    chopped = dict(run.rows("gain"))
    lines = []
    for corner in CORNERS:
        static = run.printed("stab", corner, "post.log", ("gain_static_db", "fc_diff_hz"))
        if corner not in chopped:
            raise SourceError(f"the run holds no chopped gain at {corner}")
        if corner not in bandwidths:
            raise SourceError(f"no AC run at {corner}")
        lines.append([corner, f"{static['gain_static_db']:.3f}", f"{chopped[corner]:.3f}",
                      f"{static['fc_diff_hz'] / 1e3:.2f}", f"{bandwidths[corner] / 1e3:.1f}"])
    header = ["Corner", "Static gain at 500 Hz (dB)", "Chopped gain at 500 Hz (dB)",
              "Loop crossover (kHz)", "Static -3 dB bandwidth (kHz)"]
    text = generated(run, "python3 -m datasheet (make datasheet)")
    text += [f"The static figures come from the stab bench and the .ac deck, the chopped ones from tb, all with "
             f"{view_of(run, 'stab')}.", ""]
    return text + list_table(header, lines)


def layout_rst(run):
    area = run.rows("area")
    if len(area) != 1:
        raise SourceError("the run holds no single area of gm1")
    checks = run.block_report["checks"]
    lines = [["Area, bounding box", f"{area[0][1]:,.0f} um2"]]
    if "gm1.wiring_fF" in run.block_report["figures"]:
        lines.append(["Wiring capacitance, extracted", f"{run.block_report['figures']['gm1.wiring_fF'] / 1e3:.2f} pF"])
    for check, label in (("drc", "DRC"), ("lvs", "LVS")):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise SourceError(f"{run.block / 'report.json'}: no {check} result")
        lines.append([label, f"{checks[check]['status']}, {items[0]['text']}"])
    for where, value in run.rows("gm1", block=True):
        lines.append([f"Gm1, eight slices enabled, {where}", f"{value:.1f} uS (min 125)"])
    text = generated(run, "python3 -m datasheet (make datasheet)")
    text += [f"The drawn gm1 ended sign-off run {run.name} with SIGNOFF {run.block_report['verdict']}.", ""]
    return text + list_table(["Figure", "Value"], lines)


def run_rst(run):
    text = generated(run, "python3 -m datasheet (make datasheet)")
    lines = [["Run", run.name], ["hammer_slice verdict", f"SIGNOFF {run.report['verdict']}"],
             ["gm1 verdict", f"SIGNOFF {run.block_report['verdict']}"]]
    return text + list_table(["Item", "Value"], lines)
