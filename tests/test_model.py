# ============================================================================
# test_model.py  known answers for the error and noise model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import collect  # noqa: E402
from model.__main__ import main as model_main  # noqa: E402
from model.population import (Population, Spread, draw, percentile_of, population, ratio,  # noqa: E402
                              set_ratios, share_under, spread, trimmed, untrimmed, worst)
from model.slicing import (COMPARISONS, comparison_count, decision, draw_search, draw_shares,  # noqa: E402
                           groups, ripple, search, shares, trimmed_offset)
from model.table import ModelError, read_table, write_seed  # noqa: E402

TABLE = Path(__file__).resolve().parent / "cases" / "model_table.txt"
UNIT_GAINS = [1.0] * 8


# ----------------------------------------------------------------------------
# Ripple and search order
# ----------------------------------------------------------------------------


def test_ripple_of_3_mv():
    assert ripple(3e-3, 20e-6, 5e3, 50e-12) == pytest.approx(0.120, rel=1e-9)
    assert ripple(-3e-3, 20e-6, 5e3, 50e-12) == pytest.approx(0.120, rel=1e-9)


def test_fourteen_comparisons():
    assert comparison_count(8) == 14 == COMPARISONS
    assert comparison_count(2) == 2
    assert comparison_count(16) == 30
    with pytest.raises(ValueError):
        comparison_count(6)


def test_groups_singles_pairs_quads():
    assert groups() == [[0], [1], [2], [3], [4], [5], [6], [7],
                        [0, 1], [2, 3], [4, 5], [6, 7],
                        [0, 1, 2, 3], [4, 5, 6, 7]]


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def test_table_reads_sixteen_seeds(tmp_path):
    records = read_table(TABLE)
    assert [record.seed for record in records] == list(range(1, 17))
    assert all(len(record.offsets) == 8 and record.vn_50k == pytest.approx(27e-9) for record in records)

    write_seed(tmp_path / "one.txt", records[3])
    assert read_table(tmp_path / "one.txt") == [records[3]]


def first_record_changed(old, new):
    text = TABLE.read_text()
    start = text.index("seed            = 1\n")
    end = text.index("seed            = 2\n")
    assert old in text[start:end]
    return text[:start] + text[start:end].replace(old, new, 1) + text[end:]


GARBLED = {
    "key miller is missing":       ("miller          = 4.000000000e-11   F\n", ""),
    "7 slice rows":                ("7      ", "# 7      "),
    "slices .* are not 0 to 7":    ("7      ", "6      "),
    "is not a number":             ("threshold       = +", "threshold       = x"),
    "is not finite":               ("fixed           = +2.848048450e-05", "fixed           = nan"),
    "gain must be positive":       ("  2.126767425e-05", "  -2.126767425e-05"),
    "is in mV, V expected":        ("+2.848048450e-05  V", "+2.848048450e-05  mV"),
    "unparsed line":               ("slice  offset_V", "slice  offset gain\nslice  offset_V"),
    "given twice":                 ("seed            = 1\n", "seed            = 1\nseed            = 1\n"),
}


@pytest.mark.parametrize("message", GARBLED)
def test_garbled_table_fails(tmp_path, message):
    path = tmp_path / "garbled.txt"
    path.write_text(first_record_changed(*GARBLED[message]))
    with pytest.raises(ModelError, match=message):
        read_table(path)


def test_repeated_seed_fails(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(TABLE.read_text().replace("seed            = 2\n", "seed            = 1\n"))
    with pytest.raises(ModelError, match="seed 1 at tt is given twice"):
        read_table(path)
    with pytest.raises(ModelError, match="given twice"):
        read_table([TABLE, TABLE])


def test_empty_and_missing_tables_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("# only a comment\n\n")
    with pytest.raises(ModelError, match="no seed records"):
        read_table(tmp_path / "empty.txt")
    with pytest.raises(ModelError, match="is missing"):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(ModelError, match="no model table"):
        read_table([])


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Worked by hand: the singles leave [1, -3, 2, -0.5, 4, -6, 0.25, -2], the pairs
# flip 0-1, 2-3 and 4-5, and the quads flip 4-7, which leaves 0.5 - 0.25.
OFFSETS   = [1.0, 3.0, -2.0, 0.5, 4.0, -6.0, -0.25, 2.0]
DECISIONS = [0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]


def test_search_known_code():
    code, decisions = search(OFFSETS)
    assert code == 0b00000001
    assert decisions == DECISIONS
    assert trimmed_offset(OFFSETS, code) == pytest.approx(0.25)
    assert trimmed_offset(OFFSETS, code, fixed=-0.1) == pytest.approx(0.15)


def test_search_swapped_pair_swaps_bits():
    swapped = [OFFSETS[1], OFFSETS[0], *OFFSETS[2:]]
    code, _ = search(swapped)
    assert code == 0b00000010
    assert trimmed_offset(swapped, code) == pytest.approx(0.25)


def test_search_of_negated_offsets():
    # the singles undo the sign, so only their decisions change
    code, decisions = search([-value for value in OFFSETS])
    assert code == 0b11111110
    assert decisions == [1 - taken for taken in DECISIONS[:8]] + DECISIONS[8:]


def test_decision_sign_and_threshold():
    assert decision(-1e-6) == 1
    assert decision(+1e-6) == 0
    assert decision(-1e-6, threshold=2e-6) == 0
    assert decision(+1e-6, threshold=-2e-6) == 1


def test_shares_weighted_by_gain():
    assert shares([9.0, 0, 0, 0, 0, 0, 0, 0], [2.0, 1, 1, 1, 1, 1, 1, 1]) == pytest.approx([2.0] + [0.0] * 7)
    assert shares([0, 0, 0, 0, 0, 0, 0, 9.0], [1, 1, 1, 1, 1, 1, 1, 2.0]) == pytest.approx([0.0] * 7 + [2.0])


def test_draw_search_agrees_with_search():
    rng = np.random.default_rng(5)
    offsets = rng.normal(0, 1e-3, (300, 8))
    gains = rng.normal(20e-6, 1e-6, (300, 8))
    thresholds = rng.normal(0, 30e-6, 300)
    codes, decisions = draw_search(draw_shares(offsets, gains), thresholds)
    for row in range(300):
        code, taken = search(shares(list(offsets[row]), list(gains[row])), thresholds[row])
        assert (code, taken) == (codes[row], list(decisions[row]))


# ----------------------------------------------------------------------------
# Population
# ----------------------------------------------------------------------------


def test_worst_in_either_order():
    assert worst([1e-4, -3e-4, 2e-4]) == -3e-4
    assert worst([2e-4, -3e-4, 1e-4][::-1]) == -3e-4
    assert worst([-1e-4, 3e-4, -2e-4]) == 3e-4
    assert worst([-2e-4, 3e-4, -1e-4][::-1]) == 3e-4


def test_spread():
    result = spread([1.0, 2.0, 3.0, 4.0], "values")
    assert (result.mean, result.sigma) == pytest.approx((2.5, 1.2909944))
    with pytest.raises(ModelError):
        spread([1.0], "one value")


def population_ratios(threshold, count=20000):
    offsets, gains, thresholds, fixed = draw(
        Population(Spread(0, 1e-3), Spread(20e-6, 0), threshold, Spread(0, 0)), count, 1)
    slice_shares = draw_shares(offsets, gains)
    before, after = untrimmed(slice_shares, fixed), trimmed(slice_shares, thresholds, fixed)
    return ratio(before, after), set_ratios(before, after)


def test_ideal_population_ratio():
    # 4.06 with 10^6 draws, and within 2% of it over seeds at 20000
    value, sets = population_ratios(Spread(0, 0))
    assert value == pytest.approx(4.05, abs=0.15)
    assert np.median(sets) == pytest.approx(4.10, abs=0.15)
    assert share_under(2.5, sets) == pytest.approx(0.03, abs=0.015)


def test_threshold_lowers_ratio():
    # the shares have a sigma of 125 uV, a threshold of 60 uV costs a quarter
    value, _ = population_ratios(Spread(0, 60e-6))
    assert 2.6 < value < 3.3
    value, _ = population_ratios(Spread(60e-6, 0))
    assert 2.6 < value < 3.3


def test_percentile_of_set_ratio():
    assert percentile_of(2.5, [4.0, 1.0, 3.0, 2.0]) == 50.0
    assert percentile_of(2.5, [1.0, 2.0, 3.0, 4.0]) == 50.0
    assert percentile_of(0.5, [1.0, 2.0, 3.0, 4.0]) == 0.0
    assert percentile_of(4.5, [1.0, 2.0, 3.0, 4.0]) == 100.0
    _, sets = population_ratios(Spread(0, 0))
    assert percentile_of(3.11, sets) == pytest.approx(15, abs=3)


def test_population_from_table():
    spreads = population(read_table(TABLE))
    assert spreads.offset.sigma == pytest.approx(1.5e-3, rel=0.15)
    assert spreads.gain.mean == pytest.approx(21.3e-6, rel=0.02)


# ----------------------------------------------------------------------------
# Command and collector
# ----------------------------------------------------------------------------


def test_model_command(capsys):
    assert model_main(["--table", str(TABLE), "--draws", "2000", "--place", "3.11"]) == 0
    printed = dict((part.strip() for part in line.split("= ", 1))
                   for line in capsys.readouterr().out.splitlines() if "= " in line)
    assert printed["table_seeds"] == "16"
    assert 3.0 < float(printed["ratio"]) < 5.0
    assert float(printed["vn_50k_nV_rtHz"]) == pytest.approx(27.0)
    assert 0 < float(printed["placed_ratio_percentile"]) < 40


def test_model_command_fails_without_table(tmp_path, capsys):
    assert model_main(["--table", str(tmp_path / "absent.txt")]) == 1
    assert "is missing" in capsys.readouterr().err


def run_folder(tmp_path, samples=16, noise="vn_50k = 3.1e-08\n"):
    for record in read_table(TABLE)[:samples]:
        folder = tmp_path / f"spec/model/tt_sample_{record.seed}"
        folder.mkdir(parents=True)
        record.vn_50k = None
        write_seed(folder / "model_table.txt", record)
    if noise is not None:
        (tmp_path / "spec/noise/ss_hot").mkdir(parents=True)
        (tmp_path / "spec/noise/ss_hot/run.log").write_text(f"vn_1k = 1.2e-07\n{noise}")
    return tmp_path


def test_collect(tmp_path):
    output = tmp_path / "tt.txt"
    argv = ["--run", str(run_folder(tmp_path)), "--output", str(output)]
    assert collect.main(argv) == 0
    records = read_table(output)
    assert len(records) == 16 and all(record.vn_50k == pytest.approx(31e-9) for record in records)
    assert "Generated" in output.read_text() and "python3 -m model.collect --run" in output.read_text()


@pytest.mark.parametrize("samples, noise, message", [
    (15, "vn_50k = 3.1e-08\n", "1 of 16 seed tables are missing"),
    (16, None, "no noise bench log"),
    (16, "vn_50k = nan\n", "is not a noise density"),
    (16, "", "0 vn_50k lines"),
])
def test_collect_fails(tmp_path, samples, noise, message):
    argv = ["--run", str(run_folder(tmp_path, samples, noise)), "--output", str(tmp_path / "tt.txt")]
    with pytest.raises(ModelError, match=message):
        collect.collect(tmp_path, collect.SEEDS, 16, collect.NOISE, tmp_path / "tt.txt", " ".join(argv))
    assert not (tmp_path / "tt.txt").exists()
