# ============================================================================
# test_datasheet.py  known answers for the datasheet tables
# ============================================================================
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from datasheet import ac, sources, tables  # noqa: E402
from datasheet.sources import SourceError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

# Rows of values.csv from sign-off run ci-6a27d4b
VALUES = Path(__file__).resolve().parent / "cases/datasheet_values.csv"
EXTRACTED = "* The cells of bench tb\n* gm1, extracted by Magic\n.subckt gm1 VDD VSS\n.ends\n"
SCHEMATIC = "* The cells of bench tb\n* gm1\n.subckt gm1 VDD VSS\n.ends\n"
LATCH_ONLY = "* The cells of bench decision_op\n* latch\n.subckt latch VDD VSS\n.ends\n"


# ----------------------------------------------------------------------------
# Reading values.csv
# ----------------------------------------------------------------------------

def test_reads_the_excerpt():
    rows = sources.read_values(VALUES)
    assert len(rows) == 26
    assert ("gain", "ss_cold", 39.8436, "dB", "schematic") in rows
    assert rows[0] == ("vos_trimmed", "tt sample 1", 0.000137048, "V", "schematic")


@pytest.mark.parametrize("text, match", [
    ("row,where,value\ngain,tt,39.9\n", "first line"),
    ("row,where,value,unit,netlist\ngain,tt,forty,dB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\ngain,tt,39.9,dB\n", "not a row"),
    ("row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("", "first line"),
])
def test_garbled_values_fail(tmp_path, text, match):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(SourceError, match=match):
        sources.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(SourceError, match="no such file"):
        sources.read_values(tmp_path / "values.csv")


def test_printed_figures_need_every_name(tmp_path):
    (tmp_path / "post.log").write_text("Note: a line of ngspice\ngain_static_db = 39.9376\n")
    assert sources.read_printed(tmp_path / "post.log", ("gain_static_db",)) == {"gain_static_db": 39.9376}
    with pytest.raises(SourceError, match="no value for fc_diff_hz"):
        sources.read_printed(tmp_path / "post.log", ("gain_static_db", "fc_diff_hz"))


# ----------------------------------------------------------------------------
# Worst and typical
# ----------------------------------------------------------------------------

GAINS = [("tt", 39.9186), ("ss_hot", 39.8666), ("ss_cold", 39.8436), ("ff_cold", 39.9355)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_nearest_a_limit(order):
    assert tables.worst(GAINS[::order], 39.6, 40.4) == ("ss_cold", 39.8436)
    high = [("tt", 40.1), ("ff_cold", 40.35), ("ss_cold", 39.7)]
    assert tables.worst(high[::order], 39.6, 40.4) == ("ff_cold", 40.35)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_is_the_greatest(order):
    values = [("tt sample 11", 0.000398313), ("ss_hot sample 11", 0.000428879), ("ss_hot sample 1", 0.000122466)]
    assert tables.worst(values[::order], high=2e-3) == ("ss_hot sample 11", 0.000428879)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_is_the_least(order):
    values = [("tt", 87.205), ("ss_hot", 86.9551), ("ss_cold", 97.0968)]
    assert tables.worst(values[::order], low=50) == ("ss_hot", 86.9551)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_beyond_a_limit_is_furthest(order):
    values = [("tt", -93.0), ("ff_cold", -82.9), ("ss_hot", 55.0)]
    assert tables.worst(values[::order], low=50) == ("tt", -93.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_without_a_limit_follows_its_direction(order):
    values = [("tt", 575.2), ("ss_hot", 595.4)]
    assert tables.worst(values[::order], worse="high") == ("ss_hot", 595.4)
    assert tables.worst(values[::order], worse="low") == ("tt", 575.2)


def test_worst_of_nothing_fails():
    with pytest.raises(SourceError):
        tables.worst([], high=1)


def test_places():
    assert tables.place("ss_hot sample 11") == "ss_hot, seed 11"
    assert tables.place("tt, mean of 16 samples") == "tt, 16 seeds"
    assert tables.place("ff_cold temp=125 vdd=1.62") == "ff_cold at 1.62 V, 125 C"
    assert tables.place("ss_cold") == "ss_cold"
    assert tables.at_typical("tt sample 3") and tables.at_typical("tt")
    assert not tables.at_typical("ttx") and not tables.at_typical("ss_hot")


def test_limit_texts():
    assert tables.limit_text(None, 2e-3, "uV", 1e6, 1) == "max 2000 uV"
    assert tables.limit_text(39.6, 40.4, "dB", 1.0, 3) == "39.6 to 40.4 dB"
    assert tables.limit_text(50, None, "deg", 1.0, 1) == "min 50 deg"
    assert tables.limit_text(None, 0, "", 1.0, 0) == "max 0"


# ----------------------------------------------------------------------------
# Views and codes
# ----------------------------------------------------------------------------

def test_views(tmp_path):
    for name, text in (("a", EXTRACTED), ("b", SCHEMATIC), ("c", LATCH_ONLY)):
        (tmp_path / name).write_text(text)
    assert sources.netlist_view(tmp_path / "a") == "gm1 extracted"
    assert sources.netlist_view(tmp_path / "b") == "schematic"
    assert sources.netlist_view(tmp_path / "c") == "schematic, without gm1"
    with pytest.raises(SourceError):
        sources.netlist_view(tmp_path / "d")


def test_conditions(tmp_path):
    (tmp_path / "a.sp").write_text("* run at ss, 1.62 V, 125 C, res high, cap high\n")
    (tmp_path / "b.sp").write_text("* tb at ss\n")
    assert sources.run_condition(tmp_path / "a.sp") == "ss, 1.62 V, 125 C"
    with pytest.raises(SourceError, match="no condition"):
        sources.run_condition(tmp_path / "b.sp")


def test_fuse_codes_read_as_make_trim_prints_them():
    assert tables.fuse_text(75) == "01001011 (0x4B)"
    assert tables.fuse_text(3) == "00000011 (0x03)"
    for code in (0, 27, 75, 185, 255):
        assert tables.fuse_text(code).split()[0] == trim.fuse_bits(code)
    with pytest.raises(SourceError):
        tables.fuse_text(256)
    with pytest.raises(SourceError):
        tables.fuse_text(7.5)


# ----------------------------------------------------------------------------
# A run folder
# ----------------------------------------------------------------------------

LIMITS = {"gain": {"name": "gain", "figure": "tb.gain_db", "min": 39.6, "max": 40.4},
          "vos_trimmed": {"name": "vos_trimmed", "figure": "trim.vos_trimmed", "max": 2e-3},
          "logic_failures": {"name": "logic_failures", "figure": "logic.failures", "max": 0},
          "noise": {"name": "noise", "figure": "noise.vn_50k", "max": 45e-9}}


def make_run(tmp_path, values=VALUES, views=None):
    views = views or {"tb": EXTRACTED, "trim": EXTRACTED, "noise": EXTRACTED}
    main, block = tmp_path / "hammer_slice", tmp_path / "gm1"
    (main / "spec").mkdir(parents=True)
    (block / "spec").mkdir(parents=True)
    shutil.copyfile(values, main / "spec/values.csv")
    report = {"verdict": "OPEN", "figures": {}, "checks": {"spec": {"items": [
        {"name": "gain", "status": "pass"},
        {"name": "logic_failures", "status": "fail", "pending": "not built"}]}}}
    (main / "report.json").write_text(json.dumps(report))
    (block / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {}, "checks": {}}))
    (block / "spec/values.csv").write_text("row,where,value,unit,netlist\ngm1,tt,170.88,uS,layout\n")
    for bench, text in views.items():
        for corner in ("tt", "ss_hot"):
            (main / "spec" / bench / corner).mkdir(parents=True)
            (main / "spec" / bench / corner / "cells.spice").write_text(text)
    return tables.Run(tmp_path, "run-test")


def test_gain_line(tmp_path):
    run = make_run(tmp_path)
    line = tables.characteristic(run, tables.Row("Gain", "spec", "gain", "dB", 1.0, 3), LIMITS, {})
    assert line == ["Gain", "39.6 to 40.4 dB", "39.919 dB", "39.844 dB", "ss_cold", "gm1 extracted", "run-test", "met"]


def test_offset_line_takes_the_worst_seed(tmp_path):
    run = make_run(tmp_path)
    line = tables.characteristic(run, tables.Row("Offset", "spec", "vos_trimmed", "uV", 1e6, 1), LIMITS, {})
    assert line[2:5] == ["398.3 uV", "428.9 uV", "ss_hot, seed 11"]


def test_noise_view_is_labelled_an_estimate(tmp_path):
    run = make_run(tmp_path)
    row = tables.Row("Noise", "spec", "noise", "nV/rtHz", 1e9, 1, view="{view}, .noise estimate with the choppers static")
    line = tables.characteristic(run, row, LIMITS, {})
    assert line[2] == "-" and line[3] == "29.2 nV/rtHz"
    assert line[5] == "gm1 extracted, .noise estimate with the choppers static"


def test_logic_row_absent_from_the_run(tmp_path):
    run = make_run(tmp_path)
    line = tables.characteristic(run, tables.LOGIC_ROWS[0], LIMITS, {})
    assert line[2:4] == [tables.NOT_IN_RUN, tables.NOT_IN_RUN]
    assert line[-1] == "pending"


def test_logic_row_taken_when_present(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "logic_failures,tt,0.0,,schematic\n")
    run = make_run(tmp_path / "run", values, {"tb": EXTRACTED, "logic": LATCH_ONLY})
    line = tables.characteristic(run, tables.LOGIC_ROWS[0], LIMITS, {})
    assert line[1:5] == ["max 0", "0", "0", "tt"]


def test_logic_places_name_the_liberty_view_of_each_flow_row():
    assert tables.logic_place("logic_cases") == "no corner"
    assert tables.logic_place("flow_hold_slack_slow").startswith("ss, 1.60 V")
    assert tables.logic_place("flow_setup_slack_fast").startswith("ff, 1.95 V")
    assert tables.logic_place("flow_drc") == "routed block"
    with pytest.raises(KeyError):
        tables.logic_place("flow_hold_slack_typical")


def test_row_missing_from_the_run_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(SourceError, match="no value of row idd_typo"):
        tables.characteristic(run, tables.Row("Idd", "spec", "idd_typo", "uA", 1e6, 2),
                              {"idd_typo": {"name": "idd_typo", "figure": "tb.idd", "max": 2e-5}}, {})


def test_views_that_disagree_fail(tmp_path):
    run = make_run(tmp_path, views={"tb": EXTRACTED, "trim": EXTRACTED})
    (tmp_path / "hammer_slice/spec/tb/ss_hot/cells.spice").write_text(SCHEMATIC)
    with pytest.raises(SourceError, match="more than one view"):
        run.view("tb")


def test_run_without_a_report_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "hammer_slice/report.json").unlink()
    with pytest.raises(SourceError, match="no whole sign-off run"):
        tables.Run(tmp_path, "run-test")


def test_garbled_report_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "gm1/report.json").write_text("{not json")
    with pytest.raises(SourceError, match="not JSON"):
        tables.Run(tmp_path, "run-test")


def test_locked_limits_are_read():
    specs, goals = tables.read_limits(tables.LIMITS, tables.CONFIG)
    assert specs["gain"]["min"] == 39.6 and specs["gain"]["max"] == 40.4
    assert specs["vos_trimmed"]["max"] == 2e-3
    assert goals["offset_ratio_ss_hot"]["min"] == 2.5
    assert specs["trim_wrong_decisions"]["max"] == 0


# ----------------------------------------------------------------------------
# Static gain sweep
# ----------------------------------------------------------------------------

def test_bandwidth_of_one_pole():
    frequency = np.logspace(0, 6, 121)
    gain_db = 40 - 10 * np.log10(1 + (frequency / 5e3) ** 2)
    assert ac.bandwidth(frequency, gain_db) == pytest.approx(5e3, rel=0.01)
    assert ac.bandwidth(frequency, gain_db - 10 * np.log10(1 + (frequency / 2e3) ** 2)) < 2e3


def test_flat_sweep_fails():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(SourceError, match="never falls"):
        ac.bandwidth(frequency, np.full_like(frequency, 40.0))


def test_deck_gets_one_sweep(tmp_path):
    stab = tmp_path / "stab"
    stab.mkdir()
    (stab / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param vsig=0 vdiff=0\n.control\nac lin 3 500 1000\n.endc\n.param vdd=1.8\n.end\n")
    (stab / "cells.spice").write_text(EXTRACTED)
    deck = ac.make_deck(stab, tmp_path / "ac").read_text()
    assert "ac dec 20 1 1meg" in deck and "ac lin 3" not in deck
    assert deck.index(".endc") < deck.index(".param vdd=1.8")


def test_deck_with_two_control_blocks_fails(tmp_path):
    stab = tmp_path / "stab"
    stab.mkdir()
    (stab / "run.sp").write_text("* t\n.param vsig=0\n.control\n.endc\n.control\n.endc\n")
    (stab / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(SourceError, match="not one .control"):
        ac.make_deck(stab, tmp_path / "ac")


def test_stretch_rows_take_signoff_table_status(tmp_path):
    run = make_run(tmp_path)
    about = "stretch goal for the input-referred noise"
    (tmp_path / "hammer_slice/spec/table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| {about} | at most 3e-08 | 2.9201e-08 | V/rtHz | ss_hot | 2.9201e-08 | 2.9201e-08 | met on the schematic (stretch) |\n")
    specs = {"noise_stretch": {"name": "noise_stretch", "figure": "noise.vn_50k", "max": 30e-9, "stretch": True,
                               "about": about}}
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "noise_stretch,ss_hot,2.92012e-08,V/rtHz,schematic\n")
    run.values = sources.read_values(values)
    line = tables.characteristic(run, tables.Row("Noise", "spec", "noise_stretch", "nV/rtHz", 1e9, 1), specs, {})
    assert line[3] == "29.2 nV/rtHz" and line[-1] == "stretch, met"
    specs["noise_stretch"]["about"] = "a row that the table does not hold"
    with pytest.raises(SourceError, match="no row of noise_stretch"):
        tables.characteristic(run, tables.Row("Noise", "spec", "noise_stretch", "nV/rtHz", 1e9, 1), specs, {})


@pytest.mark.parametrize("order", [1, -1])
def test_offset_ratio_stretch_is_judged_on_the_least_corner(tmp_path, order):
    run = make_run(tmp_path)
    ratios = [("tt", 4.2), ("ss_hot", 3.9), ("ss_cold", 4.1), ("ff_cold", 4.3)][::order]
    run.report["figures"].update({f"offset_ratio_{corner}": value for corner, value in ratios})
    goals = {f"offset_ratio_{corner}": {"figure": f"offset_ratio_{corner}", "min": 2.5} for corner in tables.CORNERS}
    row = tables.Row("Ratio", "goal", "offset_ratio", "", digits=2, low=tables.STRETCH_RATIO)
    line = tables.characteristic(run, row, LIMITS, goals)
    assert line[2:5] == ["4.20", "3.90", "ss_hot"]
    assert line[-1] == "stretch, missed"
