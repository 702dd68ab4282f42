# ============================================================================
# test_decisions.py  known answers for the decision-path measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD    = 1.8
PERIOD = 50e-6
FIRST  = 25e-6
STEP   = 5e-9


def rise(index):
    return FIRST + index * PERIOD


def search(outputs, delay=1e-9, flips=(), late=None, moved=None, cleared=8e-9, reset_shift=0.0):
    """Waveforms of one search with a comparison for each first-stage output.

    Cycle 0 idles with EQ low, each comparison takes an EQ cycle, in which EQ
    rises on the falling edge, and an integration cycle, whose rising edge
    ends EQ. One waiting EQ cycle follows, then EQ stays low. The latch
    fires on each deciding edge with the sign of the output and holds it.
    flips inverts it at those comparisons, late = (comparison, delay) delays
    one change, and moved = comparison changes that decision again on the edge
    that takes it. The latch reset rises with the supply at 1 us, falls on the
    first falling edge and rises again on the falling edge after the last
    decision is taken, moved by reset_shift; the output falls cleared after it.
    """
    cycles = 2 * len(outputs) + 4
    time = np.arange(0, rise(cycles) + PERIOD / 2, STEP)
    clock = np.where(((time - FIRST) % PERIOD < PERIOD / 2) & (time >= FIRST), VDD, 0.0)
    eq = np.zeros_like(time)
    o1 = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, output in enumerate(outputs):
        shorted, integrating, deciding = rise(1 + 2 * index), rise(2 + 2 * index), rise(3 + 2 * index)
        eq[(time >= shorted + PERIOD / 2 + 5e-9) & (time < integrating + 5e-9)] = VDD
        ramp = (time >= integrating) & (time < deciding)
        o1[ramp] = output * (time[ramp] - integrating) / PERIOD
        o1[(time >= deciding) & (time < deciding + 20e-9)] = output
        value = int(output > 0) ^ int(index in flips)
        change = late[1] if late and late[0] == index else delay
        decision[time >= deciding + change] = value * VDD
        if moved == index:
            decision[time >= deciding + PERIOD + 1e-9] = (1 - value) * VDD
    waiting = rise(1 + 2 * len(outputs))
    eq[(time >= waiting + PERIOD / 2 + 5e-9) & (time < waiting + PERIOD + 5e-9)] = VDD
    released, reset_again = rise(0) + PERIOD / 2 + 4e-9, reset_time(len(outputs)) + reset_shift
    reset = np.where((time >= 1e-6) & ((time < released) | (time >= reset_again)), VDD, 0.0)
    if cleared is not None:
        decision[time >= reset_again + cleared] = 0.0
    return time, o1, clock, eq, decision, reset


def reset_time(comparisons):
    """The latch reset after the search: the falling edge after the last decision is taken."""
    return rise(2 + 2 * comparisons) + PERIOD / 2 + 4e-9


OUTPUTS = [0.4, -0.35, 0.52, -0.47, 0.3, 0.01, -0.2, 0.25, -0.6, 0.45, -0.05, 0.33, -0.41, 0.29]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_search_has_no_wrong_or_late_decision():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)
    assert (wrong, late) == (0, 0)
    assert [record["index"] for record in records] == list(range(14))
    assert [record["time"] for record in records] == pytest.approx([rise(3 + 2 * index) for index in range(14)], abs=STEP)
    assert [record["o1"] for record in records] == pytest.approx(OUTPUTS, rel=0.02)
    assert [record["decision"] for record in records] == [int(output > 0) for output in OUTPUTS]


def test_positive_output_must_give_one():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    assert measure.decision_figures(time, -o1, clock, eq, decision, reset, VDD)[1] == 14 - 1


@pytest.mark.parametrize("flips, wrong", [((0,), 1), ((13,), 1), ((0, 13), 2), ((5,), 0), ((10,), 1)])
def test_wrong_decisions_only_above_twenty_millivolts(flips, wrong):
    # Comparison 5 has 10 mV, under the threshold; comparison 10 has 50 mV.
    time, o1, clock, eq, decision, reset = search(OUTPUTS, flips=flips)
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[1] == wrong


@pytest.mark.parametrize("comparison", [0, 13])
def test_late_change_counts(comparison):
    time, o1, clock, eq, decision, reset = search(OUTPUTS, late=(comparison, 100e-9))
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[2] == 1
    time, o1, clock, eq, decision, reset = search(OUTPUTS, late=(comparison, 30e-9))
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[2] == 0


def test_change_on_the_taking_edge_counts_late():
    time, o1, clock, eq, decision, reset = search(OUTPUTS, moved=2)
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)
    assert (wrong, late) == (0, 1)


def test_change_before_the_taking_edge_counts_wrong():
    time, o1, clock, eq, decision, reset = search(OUTPUTS, late=(2, 30e-6))
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)
    assert (wrong, late) == (1, 1)
    assert records[2]["held"] == 0 and records[2]["decision"] == 1


def test_late_changes_against_the_latest_edge():
    time = np.arange(0, 1e-6, 1e-9)
    edges = np.array([100e-9, 500e-9])
    assert measure.late_changes(time, np.where(time > 520e-9, VDD, 0.0), edges, VDD) == 0
    assert measure.late_changes(time, np.where(time > 580e-9, VDD, 0.0), edges, VDD) == 1
    assert measure.late_changes(time, np.where(time > 498e-9, VDD, 0.0), edges, VDD) == 0
    assert measure.late_changes(time, np.where(time > 50e-9, VDD, 0.0), edges, VDD) == 1
    assert measure.late_changes(time, np.where((time > 120e-9) & (time < 560e-9), VDD, 0.0), edges, VDD) == 1


def test_late_changes_against_a_reset_edge():
    time = np.arange(0, 1e-6, 1e-9)
    edges, resets = np.array([100e-9]), np.array([500e-9])
    cleared_at_510 = np.where((time > 110e-9) & (time < 510e-9), VDD, 0.0)
    cleared_at_580 = np.where((time > 110e-9) & (time < 580e-9), VDD, 0.0)
    assert measure.late_changes(time, cleared_at_510, edges, VDD, resets) == 0
    assert measure.late_changes(time, cleared_at_580, edges, VDD, resets) == 1
    assert measure.late_changes(time, cleared_at_510, edges, VDD) == 1
    assert measure.late_changes(time, np.where(time > 510e-9, VDD, 0.0), edges, VDD, resets) == 1


@pytest.mark.parametrize("cleared, late", [(310e-9, 0), (380e-9, 1), (610e-9, 0), (680e-9, 1)])
def test_late_changes_take_the_latest_of_edges_and_resets(cleared, late):
    # The reset at 300 ns lies between the two edges, in time but not in the lists.
    time = np.arange(0, 1e-6, 1e-9)
    falls = np.where((time > 110e-9) & (time < cleared), VDD, 0.0)
    edges, resets = np.array([100e-9, 600e-9]), np.array([300e-9])
    assert measure.late_changes(time, falls, edges, VDD, resets) == late


# ----------------------------------------------------------------------------
# Latch reset after the search
# ----------------------------------------------------------------------------

def test_reset_after_the_search_clears_a_one():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    assert np.interp(reset_time(14) - 1e-6, time, decision) == VDD and decision[-1] == 0
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[1:] == (0, 0)


@pytest.mark.parametrize("cleared, late", [(8e-9, 0), (30e-9, 0), (100e-9, 1)])
def test_clearing_against_the_reset_edge(cleared, late):
    time, o1, clock, eq, decision, reset = search(OUTPUTS, cleared=cleared)
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[2] == late


def test_clearing_without_a_reset_counts_late():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    reset[time >= reset_time(14) - 1e-6] = 0.0
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[1:] == (0, 1)


def test_rise_at_the_reset_counts_late():
    outputs = OUTPUTS[:13] + [-0.29]
    time, o1, clock, eq, decision, reset = search(outputs, cleared=None)
    decision[time >= reset_time(14) + 8e-9] = VDD
    assert measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[1:] == (0, 1)


def test_inverted_reset_holds_every_comparison():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    assert measure.decision_figures(time, o1, clock, eq, decision, VDD - reset, VDD)[1:] == (14, 1)


@pytest.mark.parametrize("comparison", [0, 13])
@pytest.mark.parametrize("after", [-1e-6, PERIOD / 2 - 1e-6, PERIOD - 1e-6])
def test_reset_at_any_edge_of_a_comparison_counts_wrong(comparison, after):
    # The pulse covers the deciding edge, the falling edge or the taking edge.
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    start = rise(3 + 2 * comparison) + after
    reset[(time >= start) & (time < start + 2e-6)] = VDD
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)
    assert wrong == 1 and not records[comparison]["armed"]
    assert all(record["armed"] for record in records if record["index"] != comparison)


def test_search_end_times():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    records = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[0]
    done = np.where(time >= rise(30) + 2e-9, VDD, 0.0)
    found = dict(measure.search_end(time, done, reset, records, VDD))
    assert found["last_decision_s"] == pytest.approx(rise(29), abs=STEP)
    assert found["done_rise_s"] == pytest.approx(rise(30) + 2e-9, abs=STEP)
    assert found["latch_reset_s"] == pytest.approx(rise(30) + PERIOD / 2 + 4e-9, abs=STEP)
    assert found["latch_reset_s"] - found["done_rise_s"] == pytest.approx(PERIOD / 2, abs=2 * STEP)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_eq_between_levels_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="EQ"):
        measure.decision_figures(time, o1, clock, eq * 0 + VDD / 2, decision, reset, VDD)


def test_decision_between_levels_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="decision"):
        measure.decision_figures(time, o1, clock, eq, np.full_like(decision, 0.9), reset, VDD)


def test_wrong_number_of_comparisons_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS[:13])
    with pytest.raises(measure.MeasureError, match="13 comparisons"):
        measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)


def test_stopped_clock_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="rises only"):
        measure.decision_figures(time, o1, 0 * clock, eq, decision, reset, VDD)


def test_reset_between_levels_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="latch reset"):
        measure.decision_figures(time, o1, clock, eq, decision, np.full_like(reset, 0.9), VDD)


def test_search_end_without_done_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    records = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[0]
    with pytest.raises(measure.MeasureError, match="DONE never rises"):
        dict(measure.search_end(time, 0 * time, reset, records, VDD))


def test_search_end_without_a_reset_after_the_search_fails():
    time, o1, clock, eq, decision, reset = search(OUTPUTS, cleared=None)
    records = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[0]
    reset[time >= reset_time(14) - 1e-6] = 0.0
    done = np.where(time >= rise(30), VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="latch reset never rises after"):
        dict(measure.search_end(time, done, reset, records, VDD))


def test_system_without_the_reset_column_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    rows = [" ".join(f"{t:.6e} {value:.6e}" for value in [t] * 10) for t in time]
    (tmp_path / "system.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        dict(measure.system(tmp_path))


def test_decisions_log_has_one_line_per_comparison(tmp_path):
    time, o1, clock, eq, decision, reset = search(OUTPUTS)
    records = measure.decision_figures(time, o1, clock, eq, decision, reset, VDD)[0]
    measure.write_decisions(tmp_path / "decisions.log", records)
    lines = (tmp_path / "decisions.log").read_text().splitlines()
    assert len(lines) == 15 and lines[1].split()[0] == "0" and lines[-1].split()[-1] == "1"
