# ============================================================================
# test_model_bench.py  known answers for the model bench's measurements
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import slicing  # noqa: E402

# benches/model.py shares its name with the model package, so it is loaded by path.
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8


# ----------------------------------------------------------------------------
# Slice gm from an injection
# ----------------------------------------------------------------------------

def test_gm_from_injection():
    # 20 uS a side: 10 nA leaving O1P and entering O1N needs 1 mV more offset.
    assert bench.gm_from_injection(0.3e-3, 1.3e-3, 10e-9) == pytest.approx(20e-6)
    assert bench.gm_from_injection(-0.5e-3, 0.0, 10e-9) == pytest.approx(40e-6)


def test_gm_follows_the_current_sign():
    assert bench.gm_from_injection(0.3e-3, -0.7e-3, -10e-9) == pytest.approx(20e-6)


def test_gm_against_the_current_fails():
    with pytest.raises(bench.ModelBenchError, match="against the sign"):
        bench.gm_from_injection(1.3e-3, 0.3e-3, 10e-9)


def test_gm_without_shift_fails():
    with pytest.raises(bench.ModelBenchError):
        bench.gm_from_injection(0.3e-3, 0.3e-3, 10e-9)
    with pytest.raises(bench.ModelBenchError, match="no finite"):
        bench.gm_from_injection(0.3e-3, float("nan"), 10e-9)


# ----------------------------------------------------------------------------
# Latch flip points
# ----------------------------------------------------------------------------

def triangle(span, step):
    up = np.arange(-span, span + step / 2, step)
    return np.concatenate([up, up[-2::-1]])


def decisions_for(ramp, up_at, down_at):
    top = int(np.argmax(ramp))
    taken = np.zeros(len(ramp), int)
    taken[:top + 1] = ramp[:top + 1] > up_at
    taken[top:] = ramp[top:] > down_at
    return taken


def test_flip_points_and_mean():
    ramp = triangle(10e-3, 1e-3)
    up, down = bench.flip_points(ramp, decisions_for(ramp, 3.2e-3, 1.4e-3))
    assert up == pytest.approx(3.5e-3) and down == pytest.approx(1.5e-3)
    assert (up + down) / 2 == pytest.approx(2.5e-3)


def test_flip_points_keep_their_order():
    # Hysteresis the other way round gives the points swapped, not sorted.
    ramp = triangle(10e-3, 1e-3)
    up, down = bench.flip_points(ramp, decisions_for(ramp, -4.6e-3, 5.3e-3))
    assert up == pytest.approx(-4.5e-3) and down == pytest.approx(5.5e-3)


def test_flip_out_of_range_fails():
    ramp = triangle(10e-3, 1e-3)
    with pytest.raises(bench.ModelBenchError, match="rising ramp"):
        bench.flip_points(ramp, np.zeros(len(ramp), int))


def test_flip_twice_fails():
    ramp = triangle(10e-3, 1e-3)
    taken = decisions_for(ramp, 0.0, 0.0)
    taken[3] = 1
    with pytest.raises(bench.ModelBenchError, match="exactly once"):
        bench.flip_points(ramp, taken)


def test_flip_points_need_a_triangle():
    with pytest.raises(bench.ModelBenchError, match="rise once"):
        bench.flip_points([0, 1, 0, 1, 0], [0, 1, 0, 1, 0])
    with pytest.raises(bench.ModelBenchError, match="as many"):
        bench.flip_points([0, 1, 2, 1, 0], [0, 1, 1, 0])


def test_ramp_decisions_read_at_the_falling_edge():
    period, step = 1e-6, 1e-9
    time = np.arange(0, 6 * period, step)
    phase = (time % period) / period
    clock = np.where((phase > 0.1) & (phase < 0.6), VDD, 0.0)
    output = 1e-3 * time / period
    # The latch fires 2 ns after each rising edge from the third on.
    decision = np.where(time > 2.1 * period + 2e-9, VDD, 0.0)
    ramp, taken, late = bench.ramp_decisions(time, [output, clock, decision], VDD)
    assert list(taken) == [0, 0, 1, 1, 1, 1]
    assert ramp[2] == pytest.approx(2.1e-3, rel=1e-3)
    assert late == 0


def test_ramp_decision_away_from_an_edge_counts():
    period, step = 1e-6, 1e-9
    time = np.arange(0, 6 * period, step)
    phase = (time % period) / period
    clock = np.where((phase > 0.1) & (phase < 0.6), VDD, 0.0)
    decision = np.where(time > 2.4 * period, VDD, 0.0)
    assert bench.ramp_decisions(time, [time, clock, decision], VDD)[2] == 1


# ----------------------------------------------------------------------------
# Search replay and integration
# ----------------------------------------------------------------------------

def test_replay_gives_the_code_of_the_search():
    shares = [0.3e-3, -0.8e-3, 0.1e-3, 0.5e-3, -0.2e-3, 0.7e-3, -0.4e-3, 0.05e-3]
    code, decisions = slicing.search(shares)
    signs, replayed = bench.replay(decisions)
    assert replayed == code
    assert signs[0] == [1] * 8
    assert signs[-1] != [1] * 8


def test_replay_rejects_a_short_or_garbled_log():
    with pytest.raises(bench.ModelBenchError, match="13 decisions"):
        bench.replay([0] * 13)
    with pytest.raises(bench.ModelBenchError, match="not 0 or 1"):
        bench.replay([0] * 13 + [2])


def test_integration_fit():
    offsets = [1e-3, -2e-3, 0.5e-3, 0.2e-3, -0.7e-3, 1.5e-3, -0.1e-3, 0.3e-3]
    gains = [20e-6, 22e-6, 19e-6, 21e-6, 20e-6, 18e-6, 23e-6, 20e-6]
    decisions = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0]
    signs, _ = bench.replay(decisions)
    currents = bench.group_currents(signs, offsets, gains)
    assert currents[1] == pytest.approx(-2e-3 * 22e-6)
    # Eight megohms of integration, inverting
    o1 = [slicing.O1_SIGN * 8e6 * current for current in currents]
    integration, residual = bench.integration_fit(o1, currents)
    assert integration == pytest.approx(8e6)
    assert residual == pytest.approx(0, abs=1e-12)


def test_integration_of_the_wrong_sign_fails():
    currents = [1e-8, -2e-8, 3e-8]
    o1 = [-slicing.O1_SIGN * 8e6 * current for current in currents]
    with pytest.raises(bench.ModelBenchError, match="O1_SIGN"):
        bench.integration_fit(o1, currents)


def test_integration_without_current_fails():
    with pytest.raises(bench.ModelBenchError, match="zero"):
        bench.integration_fit([0.1, 0.2], [0.0, 0.0])
    with pytest.raises(bench.ModelBenchError, match="as many"):
        bench.integration_fit([0.1, 0.2], [1e-8])


# ----------------------------------------------------------------------------
# Comparator misses and the gm2 sweep
# ----------------------------------------------------------------------------

def records(pairs):
    return [{"index": index, "o1": o1, "decision": taken} for index, (o1, taken) in enumerate(pairs)]


def test_misses_against_the_threshold():
    # Threshold 3 mV: 2 mV must read 0 and 4 mV must read 1.
    found = records([(2e-3, 0), (4e-3, 1), (0.2, 1), (-0.2, 0)])
    assert bench.comparator_misses(found, 3e-3, 0.1e-3) == 0
    assert bench.comparator_misses(found, -3e-3, 0.1e-3) == 1
    assert bench.comparator_misses(found, 0.0, 0.1e-3) == 1
    assert bench.comparator_misses(records([(2e-3, 1), (-0.1, 1)]), 3e-3, 0.1e-3) == 2


def test_misses_within_the_resolution_do_not_count():
    found = records([(3.4e-3, 0), (3.6e-3, 0), (2.6e-3, 1), (2.4e-3, 1)])
    assert bench.comparator_misses(found, 3e-3, 0.5e-3) == 2
    assert bench.comparator_misses(found, 3e-3, 0.7e-3) == 0


def test_crossing_interpolates():
    x = np.linspace(-10e-3, 10e-3, 21)
    y = 80 * (x - 2.5e-3)
    assert bench.crossing(x, y, 0.0) == pytest.approx(2.5e-3)
    assert bench.crossing(x, y, 0.08) == pytest.approx(3.5e-3)
    assert bench.crossing(x[::-1], y[::-1], 0.0) == pytest.approx(2.5e-3)


def test_crossing_outside_or_twice_fails():
    x = np.linspace(-10e-3, 10e-3, 21)
    with pytest.raises(bench.ModelBenchError, match="0 times"):
        bench.crossing(x, 80 * (x - 20e-3), 0.0)
    with pytest.raises(bench.ModelBenchError, match="2 times"):
        bench.crossing(x, (x / 5e-3) ** 2 - 1, 0.0)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def write_decisions(path, rows):
    lines = ["# index  time_s  v_o1_V  held  decision"]
    lines += [f"{index:2d}  {1e-4 * index:.9e}  {o1:+.6e}  {taken}  {taken}" for index, (o1, taken) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_reads_decisions(tmp_path):
    rows = [(0.1 * (-1) ** index, index % 2) for index in range(14)]
    write_decisions(tmp_path / "decisions.log", rows)
    found = bench.read_decisions(tmp_path / "decisions.log")
    assert len(found) == 14
    assert found[1]["o1"] == pytest.approx(-0.1) and found[1]["decision"] == 1
    assert found[0]["time"] == 0 and found[13]["index"] == 13


def test_short_decision_log_fails(tmp_path):
    write_decisions(tmp_path / "decisions.log", [(0.1, 1)] * 13)
    with pytest.raises(bench.ModelBenchError, match="0 to 13 expected"):
        bench.read_decisions(tmp_path / "decisions.log")


def test_garbled_decision_log_fails(tmp_path):
    write_decisions(tmp_path / "decisions.log", [(0.1, 1)] * 14)
    text = (tmp_path / "decisions.log").read_text().replace("+1.000000e-01  1", "+1.0.0e-01  1", 1)
    (tmp_path / "decisions.log").write_text(text)
    with pytest.raises(bench.ModelBenchError, match=":2: not a row"):
        bench.read_decisions(tmp_path / "decisions.log")
    with pytest.raises(bench.ModelBenchError, match="no such file"):
        bench.read_decisions(tmp_path / "missing.log")


GM2 = """.subckt gm2 VDD VSS I2P I2N OUTP OUTN TRIM EQ VBN2 VCMFB2
XCMA I2P net3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=22 m=22
XCMB I2N net4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=22 m=22
XCIP I2P VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 mf=1 m=1
XCIN I2N VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 mf=1 m=1
.ends
.subckt capnet CIP CIN FBP FBN VGP VGN VCM SHORT RESET VDD VSS
XCF VGP FBP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mf=1 m=1
.ends
"""


def test_finds_the_miller_capacitors(tmp_path):
    (tmp_path / "cells.spice").write_text(GM2)
    found = bench.miller_instances(tmp_path / "cells.spice")
    assert [words[0] for words in found] == ["XCMA", "XCMB"]
    assert found[0][3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=30", "l=30", "mf=22", "m=22"]


def test_missing_miller_capacitor_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(GM2.replace("XCMB I2N net4", "XCMB I2N VSS"))
    with pytest.raises(bench.ModelBenchError, match="1 Miller"):
        bench.miller_instances(tmp_path / "cells.spice")


# ----------------------------------------------------------------------------
# Static readings of the shared rig
# ----------------------------------------------------------------------------

class CannedRun:
    """Stands in for trim.Run and answers every deck with one log."""

    def __init__(self, log):
        self.log, self.decks = log, []

    def deck(self, name, settings, control, extra=()):
        self.decks.append((name, control, list(extra)))
        return self.log


def canned_log(points):
    return "\n".join(f"{key}_{point} = {value:g}" for point, readings in points.items()
                     for key, value in zip(("vg", "vfb", "vout"), readings)) + "\n"


STATES = [("all", "all slices", ["alter vens0 dc = 1.8"], bench.BOTH_PHASES),
          ("g0", "slice 0 injected", ["alter iinj dc = 1e-08"], ("phase1",))]


def test_static_readings_per_state_and_phase():
    run = CannedRun(canned_log({"all_phase1": (-1.2e-3, -1.0e-3, 0.1), "all_phase2": (-0.8e-3, -1.0e-3, -0.1),
                                "g0_phase1": (-2.2e-3, -2.0e-3, 0.05)}))
    found = bench.trim.static_readings(run, STATES, VDD, "slices", {}, ["iinj a b dc 0"])
    offset = bench.trim.phase_offsets(found["all"])
    assert offset["offset"] == pytest.approx(1.0e-3) and offset["share"] == pytest.approx(-0.2e-3)
    assert found["g0"]["phase1"]["vg"] == pytest.approx(-2.2e-3) and "phase2" not in found["g0"]
    name, control, extra = run.decks[0]
    assert name == "offsets_slices" and extra == ["iinj a b dc 0"]
    assert control.count("op") == 3


def test_static_readings_output_outside_limit_fails():
    run = CannedRun(canned_log({"all_phase1": (-1.2e-3, -1.0e-3, 0.31), "all_phase2": (-0.8e-3, -1.0e-3, -0.1),
                                "g0_phase1": (-2.2e-3, -2.0e-3, 0.05)}))
    with pytest.raises(bench.trim.TrimError, match="all slices phase1: the output rests at 0.310 V"):
        bench.trim.static_readings(run, STATES, VDD, "slices", {})


def test_static_readings_missing_point_fails():
    run = CannedRun(canned_log({"all_phase1": (-1.2e-3, -1.0e-3, 0.1), "all_phase2": (-0.8e-3, -1.0e-3, -0.1)}))
    with pytest.raises(bench.trim.TrimError, match="no value for vg_g0_phase1"):
        bench.trim.static_readings(run, STATES, VDD, "slices", {})
