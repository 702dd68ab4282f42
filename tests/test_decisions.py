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


def search(outputs, delay=1e-9, flips=(), late=None, moved=None):
    """Waveforms of one search with a comparison for each first-stage output.

    Cycle 0 idles with EQ low, each comparison takes an EQ cycle, in which EQ
    rises on the falling edge, and an integration cycle, whose rising edge
    ends EQ. One waiting EQ cycle follows, then EQ stays low. The latch
    fires on each deciding edge with the sign of the output and holds it.
    flips inverts it at those comparisons, late = (comparison, delay) delays
    one change, and moved = comparison changes that decision again on the edge
    that takes it.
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
    return time, o1, clock, eq, decision


OUTPUTS = [0.4, -0.35, 0.52, -0.47, 0.3, 0.01, -0.2, 0.25, -0.6, 0.45, -0.05, 0.33, -0.41, 0.29]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_search_has_no_wrong_or_late_decision():
    time, o1, clock, eq, decision = search(OUTPUTS)
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, VDD)
    assert (wrong, late) == (0, 0)
    assert [record["index"] for record in records] == list(range(14))
    assert [record["time"] for record in records] == pytest.approx([rise(3 + 2 * index) for index in range(14)], abs=STEP)
    assert [record["o1"] for record in records] == pytest.approx(OUTPUTS, rel=0.02)
    assert [record["decision"] for record in records] == [int(output > 0) for output in OUTPUTS]


def test_positive_output_must_give_one():
    time, o1, clock, eq, decision = search(OUTPUTS)
    assert measure.decision_figures(time, -o1, clock, eq, decision, VDD)[1] == 14 - 1


@pytest.mark.parametrize("flips, wrong", [((0,), 1), ((13,), 1), ((0, 13), 2), ((5,), 0), ((10,), 1)])
def test_wrong_decisions_only_above_twenty_millivolts(flips, wrong):
    # Comparison 5 has 10 mV, under the threshold; comparison 10 has 50 mV.
    time, o1, clock, eq, decision = search(OUTPUTS, flips=flips)
    assert measure.decision_figures(time, o1, clock, eq, decision, VDD)[1] == wrong


@pytest.mark.parametrize("comparison", [0, 13])
def test_late_change_counts(comparison):
    time, o1, clock, eq, decision = search(OUTPUTS, late=(comparison, 100e-9))
    assert measure.decision_figures(time, o1, clock, eq, decision, VDD)[2] == 1
    time, o1, clock, eq, decision = search(OUTPUTS, late=(comparison, 30e-9))
    assert measure.decision_figures(time, o1, clock, eq, decision, VDD)[2] == 0


def test_change_on_the_taking_edge_counts_late():
    time, o1, clock, eq, decision = search(OUTPUTS, moved=2)
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, VDD)
    assert (wrong, late) == (0, 1)


def test_change_before_the_taking_edge_counts_wrong():
    time, o1, clock, eq, decision = search(OUTPUTS, late=(2, 30e-6))
    records, wrong, late = measure.decision_figures(time, o1, clock, eq, decision, VDD)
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


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_eq_between_levels_fails():
    time, o1, clock, eq, decision = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="EQ"):
        measure.decision_figures(time, o1, clock, eq * 0 + VDD / 2, decision, VDD)


def test_decision_between_levels_fails():
    time, o1, clock, eq, decision = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="decision"):
        measure.decision_figures(time, o1, clock, eq, np.full_like(decision, 0.9), VDD)


def test_wrong_number_of_comparisons_fails():
    time, o1, clock, eq, decision = search(OUTPUTS[:13])
    with pytest.raises(measure.MeasureError, match="13 comparisons"):
        measure.decision_figures(time, o1, clock, eq, decision, VDD)


def test_stopped_clock_fails():
    time, o1, clock, eq, decision = search(OUTPUTS)
    with pytest.raises(measure.MeasureError, match="rises only"):
        measure.decision_figures(time, o1, 0 * clock, eq, decision, VDD)


def test_system_without_decision_columns_fails(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    rows = [" ".join(f"{t:.6e} {value:.6e}" for value in [t] * 9) for t in time]
    (tmp_path / "system.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        dict(measure.system(tmp_path))


def test_decisions_log_has_one_line_per_comparison(tmp_path):
    time, o1, clock, eq, decision = search(OUTPUTS)
    records = measure.decision_figures(time, o1, clock, eq, decision, VDD)[0]
    measure.write_decisions(tmp_path / "decisions.log", records)
    lines = (tmp_path / "decisions.log").read_text().splitlines()
    assert len(lines) == 15 and lines[1].split()[0] == "0" and lines[-1].split()[-1] == "1"
