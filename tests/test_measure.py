# ============================================================================
# test_measure.py  known answers for the waveform measurements
# ============================================================================
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_tran(path, time, *vectors):
    rows = [" ".join(f"{t:.12e} {v:.12e}" for v in values) for t, *values in zip(time, *vectors)]
    path.write_text("\n".join(rows) + "\n")


def write_ac(path, frequency, *vectors):
    rows = [" ".join(f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for v in values) for f, *values in zip(frequency, *vectors)]
    path.write_text("\n".join(rows) + "\n")


def triangle(time, frequency, peak_to_peak):
    phase = (time * frequency) % 1.0
    return peak_to_peak * (2 * np.abs(phase - 0.5) - 0.5)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_reads_transient_columns(tmp_path):
    time = np.linspace(0, 1e-3, 11)
    write_tran(tmp_path / "w.txt", time, 2 * time, -time)
    scale, (first, second) = measure.read_wrdata(tmp_path / "w.txt", 2)
    assert np.allclose(scale, time) and np.allclose(first, 2 * time) and np.allclose(second, -time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_garbled_row_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1\n1e-6 oops\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.read_wrdata(tmp_path / "w.txt", 1)


def test_short_row_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 0 2\n1e-6 1\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "w.txt", 2)


def test_vectors_on_different_scales_fail(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 0 2\n1e-6 1 2e-6 2\n")
    with pytest.raises(measure.MeasureError, match="scale"):
        measure.read_wrdata(tmp_path / "w.txt", 2)


# ----------------------------------------------------------------------------
# Gain and ripple
# ----------------------------------------------------------------------------

def test_gain_of_one_hundred_is_forty_db():
    time = np.linspace(0, 3e-3, 30001)
    source = 1e-3 * np.sin(2 * math.pi * 500 * time)
    output = 100 * source + 0.02 + triangle(time, 50e3, 5e-3)
    assert measure.gain_db(time, output, source, 500, 1e-3, 3e-3) == pytest.approx(40.0, abs=0.01)
    assert measure.gain_db(time, 2 * output, source, 500, 1e-3, 3e-3) == pytest.approx(46.02, abs=0.01)
    assert measure.gain_db(time, source, output, 500, 1e-3, 3e-3) == pytest.approx(-40.0, abs=0.01)


def test_gain_over_half_a_period_with_a_lag():
    time = np.linspace(0, 1.2e-3, 120001)
    source = 1e-3 * np.sin(2 * math.pi * 500 * time)
    output = 0.1 * np.sin(2 * math.pi * 500 * time - 0.1) - 0.03 + triangle(time, 50e3, 5e-3)
    assert measure.gain_db(time, output, source, 500, 0.2e-3, 1.2e-3) == pytest.approx(40.0, abs=0.01)
    assert measure.gain_db(time, output / 2, source, 500, 0.2e-3, 1.2e-3) == pytest.approx(33.98, abs=0.01)
    assert measure.gain_db(time, source, output, 500, 0.2e-3, 1.2e-3) == pytest.approx(-40.0, abs=0.01)


def test_gain_window_under_half_a_period_fails():
    time = np.linspace(0, 1.2e-3, 12001)
    with pytest.raises(measure.MeasureError, match="no whole half period"):
        measure.gain_db(time, time, time, 500, 0.3e-3, 1.2e-3)


def test_gain_window_outside_run_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.gain_db(time, time, time, 500, 0, 3e-3)


def test_ripple_of_known_triangle_under_a_tone():
    time = np.linspace(0, 1e-3, 200001)
    output = 0.1 * np.sin(2 * math.pi * 500 * time + 0.3) + triangle(time, 50e3, 20e-3) + 0.5
    whole, first, second = measure.ripple(time, output, 50e3, 0.2e-3, 1e-3, 500)
    assert whole == pytest.approx(20e-3, rel=0.03)
    assert first == pytest.approx(20e-3, rel=0.03) and second == pytest.approx(20e-3, rel=0.03)


@pytest.mark.parametrize("early, late", [(10e-3, 20e-3), (20e-3, 10e-3)])
def test_ripple_halves_in_both_orders(early, late):
    time = np.linspace(0, 0.2e-3, 100001)
    size = np.where(time < 0.1e-3, early, late)
    output = triangle(time, 50e3, 1.0) * size + 1e3 * time * 1e-3
    _, first, second = measure.ripple(time, output, 50e3, 0.0, 0.2e-3)
    assert first == pytest.approx(early, rel=0.03) and second == pytest.approx(late, rel=0.03)


def test_ripple_window_too_short_fails():
    time = np.linspace(0, 1e-4, 1001)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.ripple(time, time, 50e3, 0, 2.5e-5)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 8, 801)
    loop = two_pole(frequency, 1000, 100, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    # |T| = 1 where (f/100)^2 (1 + (f/1e6)^2) = 1e6, so f = 99.5 kHz
    assert crossing == pytest.approx(99.5e3, rel=0.01)
    expected = 180 - math.degrees(math.atan(99.5e3 / 100)) - math.degrees(math.atan(99.5e3 / 1e6))
    assert margin == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("lean", [1e-6, -1e-6])
def test_positive_feedback_has_negative_margin(lean):
    frequency = np.logspace(0, 8, 801)
    loop = -two_pole(frequency, 1000, 100, 1e6) + 1j * lean
    margin, _ = measure.phase_margin(frequency, loop)
    negative, _ = measure.phase_margin(frequency, -loop)
    assert margin == pytest.approx(negative - 180, abs=0.5)
    assert margin < 0


def test_loop_under_one_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError, match="under one"):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 10, 100))


def test_closed_loop_of_one_hundred_is_forty_db():
    frequency = np.array([500.0, 1000.0])
    source = np.array([1e-3 + 0j, 1e-3 + 0j])
    output = np.array([-0.06 + 0.08j, 0.2 + 0j])
    assert measure.closed_loop_db(frequency, output, source, 500) == pytest.approx(40.0, abs=1e-9)
    assert measure.closed_loop_db(frequency, 2 * output, source, 500) == pytest.approx(46.02, abs=0.01)
    assert measure.closed_loop_db(frequency, output, source, 1000) == pytest.approx(46.02, abs=0.01)


def test_closed_loop_without_its_frequency_fails():
    with pytest.raises(measure.MeasureError, match="no point at 500"):
        measure.closed_loop_db(np.array([400.0, 1000.0]), np.ones(2), np.ones(2), 500)


def test_closed_loop_without_source_fails():
    with pytest.raises(measure.MeasureError, match="no signal"):
        measure.closed_loop_db(np.array([500.0, 1000.0]), np.ones(2), np.zeros(2), 500)


def test_middlebrook_matches_a_known_loop(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "middlebrook_loop.sp", tmp_path / "loop.sp")
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    frequency, loop = measure.loop_gain(tmp_path, "case")
    expected = 1e-3 / (2 / 10e3 + 2j * math.pi * frequency * 1.3e-9)
    assert np.max(np.abs(loop / expected - 1)) < 1e-3
    margin, crossing = measure.phase_margin(frequency, loop)
    assert crossing == pytest.approx(1e-3 / (2 * math.pi * 1.3e-9) * math.sqrt(1 - 0.04), rel=0.02)
    assert margin == pytest.approx(101.6, abs=0.5)


def write_probe(folder, name, loop, frequency):
    """Probe files whose Middlebrook combination is exactly `loop` (ideal source and load)."""
    # With a zero-impedance driver and an infinite-impedance load, Tv = T and Ti is infinite,
    # which a large finite value stands in for.
    write_ac(folder / f"stab_{name}_v.txt", frequency, -loop, np.ones_like(loop))
    write_ac(folder / f"stab_{name}_i.txt", frequency, -1e9 * np.ones_like(loop), np.ones_like(loop))


@pytest.mark.parametrize("normal, trim", [(1e5, 3e5), (3e5, 1e5)])
def test_cm2_margin_is_the_lower_in_both_orders(tmp_path, normal, trim):
    frequency = np.logspace(0, 8, 801)
    for name in measure.STAB_PROBES:
        second = {"cm2": normal, "cm2_trim": trim}.get(name, 1e6)
        write_probe(tmp_path, name, two_pole(frequency, 1000, 100, second), frequency)
    write_ac(tmp_path / "stab_gain.txt", np.array([500.0, 1000.0]), 0.1 * np.ones(2), 1e-3 * np.ones(2))
    figures = dict(measure.stab(tmp_path))
    assert figures["gain_static_db"] == pytest.approx(40.0, abs=1e-9)
    low = measure.phase_margin(frequency, two_pole(frequency, 1000, 100, 1e5))[0]
    assert figures["pm_cm2_deg"] == pytest.approx(low, abs=0.2)
    assert figures["pm_cm2_deg"] < figures["pm_diff_deg"]


def test_stab_without_static_gain_fails(tmp_path):
    frequency = np.logspace(0, 8, 801)
    for name in measure.STAB_PROBES:
        write_probe(tmp_path, name, two_pole(frequency, 1000, 100, 1e6), frequency)
    with pytest.raises(measure.MeasureError, match="stab_gain.txt: no such file"):
        dict(measure.stab(tmp_path))


# ----------------------------------------------------------------------------
# Serial readout
# ----------------------------------------------------------------------------

def serial_waveforms(code, vdd=1.8):
    """DONE at 100 us, then SDO shifting MSB first on each rising edge of a 20 kHz clock."""
    time = np.linspace(0, 1e-3, 100001)
    clock = np.where((time % 50e-6) < 25e-6, 0.0, vdd)
    done = np.where(time > 100e-6, vdd, 0.0)
    data = np.zeros_like(time)
    rises = [125e-6 + 50e-6 * index for index in range(8)]
    for index, start in enumerate(rises):
        if (code >> (7 - index)) & 1:
            data[(time > start) & (time <= start + 50e-6)] = vdd
    return time, data, clock, done


@pytest.mark.parametrize("code", [0b10110100, 0b00101101, 0, 255])
def test_serial_code_msb_first(code):
    time, data, clock, done = serial_waveforms(code)
    assert measure.serial_code(time, data, clock, done, 1.8) == code


def test_serial_code_without_done_fails():
    time, data, clock, done = serial_waveforms(0b10110100)
    with pytest.raises(measure.MeasureError, match="DONE never rises"):
        measure.serial_code(time, data, clock, 0 * done, 1.8)


# ----------------------------------------------------------------------------
# Ripple model from block runs
# ----------------------------------------------------------------------------

def write_ripple_model(folder, short, held, frequency=(40e3, 50e3, 60e3)):
    frequency = np.array(frequency)
    write_ac(folder / "ripple_model_gm1.txt", frequency, np.full(len(frequency), short))
    write_ac(folder / "ripple_model_cm.txt", frequency, np.full(len(frequency), held))


def test_ripple_model_of_known_blocks(tmp_path):
    # 142.5 uS and 44 pF give 2 mV x 142.5 uS / (2 x 50 kHz x 44 pF) = 64.77 mV
    miller = 44e-12
    write_ripple_model(tmp_path, 71.25e-6 + 3e-6j, 5e-6 + 1j * 2 * math.pi * 50e3 * miller)
    figures = dict(measure.ripple_model(tmp_path))
    assert figures["gm1_us"] == pytest.approx(142.5, rel=1e-3)
    assert figures["miller_pf"] == pytest.approx(44.0, rel=1e-6)
    assert figures["ripple_pp"] == pytest.approx(64.77e-3, rel=1e-3)


def test_ripple_model_with_inductive_current_fails(tmp_path):
    write_ripple_model(tmp_path, 71.25e-6, -1j * 2 * math.pi * 50e3 * 44e-12)
    with pytest.raises(measure.MeasureError, match="no capacitive current"):
        list(measure.ripple_model(tmp_path))


def test_ripple_model_without_the_chopping_frequency_fails(tmp_path):
    write_ripple_model(tmp_path, 71.25e-6, 1j * 1e-5, frequency=(10e3, 20e3, 30e3))
    with pytest.raises(measure.MeasureError, match="no point at 50000 Hz"):
        list(measure.ripple_model(tmp_path))


def test_ripple_model_without_its_capacitance_run_fails(tmp_path):
    write_ripple_model(tmp_path, 71.25e-6, 1j * 1e-5)
    (tmp_path / "ripple_model_cm.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        list(measure.ripple_model(tmp_path))
