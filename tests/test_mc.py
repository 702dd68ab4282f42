# ============================================================================
# test_mc.py  known answers for the offset table over seeds
# ============================================================================
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mc  # noqa: E402


def seed_record(seed, untrimmed, trimmed, corner="tt"):
    return {"corner": corner, "seed": seed, "code": 39, "wrong": 0, "late": 0, "seconds": 300,
            "untrimmed": {name: untrimmed for name in mc.NAMES},
            "trimmed": {name: trimmed for name in mc.NAMES}, "failures": {}}


def write(path, record):
    path.write_text(json.dumps(record))
    return path


def rows(text, name):
    """The rows that start with name, the untrimmed block's first."""
    return [line.split() for line in text.splitlines() if line.startswith(name)]


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_rms_known_answer_in_both_orders():
    assert mc.rms([3e-6, -4e-6]) == pytest.approx(math.sqrt(12.5) * 1e-6, rel=1e-9)
    assert mc.rms([-4e-6, 3e-6]) == pytest.approx(math.sqrt(12.5) * 1e-6, rel=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert mc.worst([1e-4, -3e-4, 2e-4]) == -3e-4
    assert mc.worst([2e-4, -3e-4, 1e-4]) == -3e-4
    assert mc.worst([-1e-4, 3e-4]) == 3e-4


def test_ratio_is_untrimmed_over_trimmed():
    assert mc.ratio(4e-4, 1e-4) == pytest.approx(4.0)
    assert mc.ratio(1e-4, 4e-4) == pytest.approx(0.25)


@pytest.mark.parametrize("values", [[], [1e-4, None], [1e-4, math.nan], [1e-4, "1e-4"], [True]])
def test_rms_of_garbled_values_fails(values):
    with pytest.raises(mc.TableError):
        mc.rms(values)


@pytest.mark.parametrize("values", [[], [1e-4, None], [math.inf]])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(mc.TableError):
        mc.worst(values)


@pytest.mark.parametrize("untrimmed, trimmed", [(1e-4, 0.0), (1e-4, None), (-1e-4, 1e-4), (math.nan, 1e-4)])
def test_ratio_without_a_meaning_fails(untrimmed, trimmed):
    with pytest.raises(mc.TableError):
        mc.ratio(untrimmed, trimmed)


# ----------------------------------------------------------------------------
# Reading a seed back
# ----------------------------------------------------------------------------

def test_reads_a_seed(tmp_path):
    record = mc.load_seed(write(tmp_path / "offsets.json", seed_record(3, 2e-4, -5e-5)))
    assert record["seed"] == 3 and record["trimmed"]["1.62V -40C"] == -5e-5


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "offsets.json"
    path.write_text('{"corner": "tt", "seed": 3, "untrimmed": {')
    with pytest.raises(mc.TableError, match="offsets.json"):
        mc.load_seed(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(mc.TableError):
        mc.load_seed(tmp_path / "offsets.json")


def test_missing_condition_fails(tmp_path):
    record = seed_record(3, 2e-4, -5e-5)
    del record["trimmed"]["1.98V 125C"]
    with pytest.raises(mc.TableError, match="no trimmed offset at 1.98V 125C"):
        mc.load_seed(write(tmp_path / "offsets.json", record))


def test_text_value_fails(tmp_path):
    record = seed_record(3, 2e-4, -5e-5)
    record["untrimmed"]["1.8V 27C"] = "2e-4"
    with pytest.raises(mc.TableError, match="not a number"):
        mc.load_seed(write(tmp_path / "offsets.json", record))


def test_failure_without_reason_fails(tmp_path):
    record = seed_record(3, 2e-4, -5e-5)
    record["trimmed"]["1.8V 27C"] = None
    with pytest.raises(mc.TableError, match="no reason"):
        mc.load_seed(write(tmp_path / "offsets.json", record))


def test_failure_with_reason_reads(tmp_path):
    record = seed_record(3, 2e-4, -5e-5)
    record["trimmed"]["1.8V 27C"] = None
    record["failures"]["trimmed 1.8V 27C"] = "singular matrix"
    assert mc.load_seed(write(tmp_path / "offsets.json", record))["trimmed"]["1.8V 27C"] is None


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_known_answer():
    records = [seed_record(1, 300e-6, 40e-6), seed_record(2, -400e-6, -30e-6)]
    text = mc.table(records)
    assert rows(text, "RMS") == [["RMS"] + ["353.6"] * 9, ["RMS"] + ["35.4"] * 9]
    assert rows(text, "worst") == [["worst"] + ["-400.0"] * 9, ["worst"] + ["+40.0"] * 9]
    assert rows(text, "ratio") == [["ratio"] + ["10.00"] * 9]
    assert rows(text, "2 ")[:2] == [["2"] + ["-400.0"] * 9, ["2", "39", "0", "0"] + ["-30.0"] * 9]


def test_table_shows_failures_with_reasons():
    failed = seed_record(2, -400e-6, -30e-6)
    failed["trimmed"]["1.62V 125C"] = None
    failed["failures"]["trimmed 1.62V 125C"] = "offset_trimmed_1.62V_125C_phase1: singular matrix"
    text = mc.table([seed_record(1, 300e-6, 40e-6), failed])
    assert rows(text, "2 ")[1][4:7] == ["-30.0", "-30.0", "failed"]
    assert rows(text, "RMS")[1][1:4] == ["35.4", "35.4", "failed"]
    assert rows(text, "ratio")[0][1:4] == ["10.00", "10.00", "failed"]
    assert "tt seed 2, trimmed 1.62V 125C: offset_trimmed_1.62V_125C_phase1: singular matrix" in text


def test_crashed_seed_stays_in_the_table():
    text = mc.table([seed_record(1, 300e-6, 40e-6), mc.failed_seed("tt", 2, "KeyError: 'PDK_ROOT'")])
    assert rows(text, "2 ")[1] == ["2", "-", "-", "-"] + ["failed"] * 9
    assert "tt seed 2, seed: KeyError: 'PDK_ROOT'" in text


def test_empty_table_fails():
    with pytest.raises(mc.TableError):
        mc.table([])
