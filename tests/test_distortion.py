# ============================================================================
# test_distortion.py  known answers for the THD measurement
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import distortion  # noqa: E402

STEP = 0.1e-6
CHOP = 50e3


def grid(stop=2.5e-3):
    # Whole steps, so that every chopping period holds the same points.
    return np.arange(0, round(stop / STEP) + 1) * STEP


def square(time, amplitude):
    count = np.rint(time / STEP).astype(int)
    return np.where(count % round(1 / CHOP / STEP) < round(0.5 / CHOP / STEP), amplitude, -amplitude)


def tone(time, frequency, amplitudes, phases=None):
    phases = phases or [0.3 * order for order in range(len(amplitudes))]
    return sum(amplitude * np.sin(2 * math.pi * (order + 1) * frequency * time + phase)
               for order, (amplitude, phase) in enumerate(zip(amplitudes, phases)))


def write_trace(path, time, output, source):
    rows = [f"{t:.12e} {o:.12e} {t:.12e} {s:.12e}" for t, o, s in zip(time, output, source)]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Harmonic fit
# ----------------------------------------------------------------------------

def test_known_thd_with_ripple_and_drift():
    time = grid()
    # 0.2 V fundamental, 2 mV second and 1 mV third: THD 1.118%
    output = tone(time, 500, [0.2, 2e-3, 1e-3]) + square(time, 0.05) + 0.5 * time + 0.01
    found = distortion.harmonics(time, output, 500)
    amplitudes = found["amplitudes"]
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-4)
    assert amplitudes[1] == pytest.approx(2e-3, rel=1e-3)
    assert amplitudes[2] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[3] < 1e-8 and amplitudes[4] < 1e-8
    assert distortion.thd(amplitudes) == pytest.approx(math.hypot(2e-3, 1e-3) / 0.2, rel=1e-3)
    assert found["drift"] == pytest.approx(0.5, rel=1e-3)
    assert found["periods"] == 1


def test_each_harmonic_in_its_own_place():
    # Third and fifth only, unequal: a swapped or doubled order shows up here.
    time = grid()
    output = tone(time, 2000, [0.1, 0, 3e-4, 0, 1e-4]) + square(time, 0.02)
    amplitudes = distortion.harmonics(time, output, 2000)["amplitudes"]
    assert amplitudes[1] < 1e-9 and amplitudes[3] < 1e-9
    assert amplitudes[2] == pytest.approx(3e-4, rel=1e-3)
    assert amplitudes[4] == pytest.approx(1e-4, rel=1e-3)
    assert distortion.thd(amplitudes) == pytest.approx(math.hypot(3e-4, 1e-4) / 0.1, rel=1e-3)


def test_fifth_harmonic_keeps_its_amplitude_through_the_average():
    # The chopping-period average takes 6.5% off 10 kHz, which the fit restores.
    time = grid()
    amplitudes = distortion.harmonics(time, tone(time, 2000, [0.1, 0, 0, 0, 1e-3]), 2000)["amplitudes"]
    assert amplitudes[4] == pytest.approx(1e-3, rel=1e-3)


def test_ripple_alone_reads_no_distortion():
    time = grid()
    output = tone(time, 500, [0.2]) + square(time, 0.1)
    assert distortion.thd(distortion.harmonics(time, output, 500)["amplitudes"]) < 1e-8


def test_window_is_whole_periods_after_settling():
    time = grid(2.5e-3)
    found = distortion.harmonics(time, tone(time, 2000, [0.1]), 2000)
    assert found["periods"] == 4
    assert found["stop"] - found["start"] == pytest.approx(2e-3)
    assert found["start"] >= distortion.SETTLING - 1e-12


def test_uneven_steps_give_the_same_answer():
    time = grid()
    fine = np.unique(np.concatenate([time, time[:-1] + STEP * 0.37]))
    output = lambda t: tone(t, 500, [0.2, 2e-3, 1e-3])
    even = distortion.harmonics(time, output(time), 500)["amplitudes"]
    uneven = distortion.harmonics(fine, output(fine), 500)["amplitudes"]
    assert np.allclose(even, uneven, rtol=1e-4, atol=1e-9)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_too_short_a_run_fails():
    time = grid(1.5e-3)
    with pytest.raises(distortion.DistortionError, match="no whole period"):
        distortion.harmonics(time, tone(time, 500, [0.2]), 500)


def test_falling_time_fails():
    time = grid()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(distortion.DistortionError, match="do not rise"):
        distortion.harmonics(time, tone(time, 500, [0.2]), 500)


def test_not_finite_fails():
    time = grid()
    output = tone(time, 500, [0.2])
    output[500] = np.nan
    with pytest.raises(distortion.DistortionError, match="not finite"):
        distortion.harmonics(time, output, 500)


def test_chopping_not_a_multiple_fails():
    time = grid()
    with pytest.raises(distortion.DistortionError, match="whole multiple"):
        distortion.harmonics(time, tone(time, 700, [0.2]), 700)


def test_zero_fundamental_fails():
    with pytest.raises(distortion.DistortionError, match="fundamental is zero"):
        distortion.thd([0.0, 1e-3])


# ----------------------------------------------------------------------------
# One run folder
# ----------------------------------------------------------------------------

def run_folder(tmp_path, frequency=500, output_amplitudes=(0.2, 2e-3, 1e-3), source_amplitude=2e-3):
    time = grid()
    write_trace(tmp_path / "distortion.txt", time, tone(time, frequency, list(output_amplitudes)) + square(time, 0.02),
                tone(time, frequency, [source_amplitude]))
    (tmp_path / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.param fsig=500\n.param vdd=1.8\n.param fsig={frequency:.1f}\n")
    return tmp_path


def test_folder_figures(tmp_path):
    folder = run_folder(tmp_path)
    found = dict(distortion.figures(folder, distortion.signal_frequency(folder / "run.sp")))
    assert found["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert found["h2_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert found["h3_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.2), abs=0.01)
    assert found["thd"] == pytest.approx(math.hypot(2e-3, 1e-3) / 0.2, rel=1e-3)


def test_last_fsig_of_the_deck_counts(tmp_path):
    folder = run_folder(tmp_path, frequency=2000)
    assert distortion.signal_frequency(folder / "run.sp") == 2000


def test_source_at_another_frequency_fails(tmp_path):
    folder = run_folder(tmp_path, frequency=2000)
    with pytest.raises(distortion.DistortionError, match="the source reads"):
        dict(distortion.figures(folder, 500))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(distortion.DistortionError, match="no such file"):
        dict(distortion.figures(tmp_path, 500))


def test_garbled_waveform_fails(tmp_path):
    folder = run_folder(tmp_path)
    lines = (folder / "distortion.txt").read_text().splitlines()
    lines[40] = "1.0e-6 0.2 oops"
    (folder / "distortion.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(distortion.DistortionError, match="not a row of numbers"):
        dict(distortion.figures(folder, 500))


def test_deck_without_fsig_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n")
    with pytest.raises(distortion.DistortionError, match="no .param fsig"):
        distortion.signal_frequency(tmp_path / "run.sp")


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

def test_post_log_with_a_stray_line_fails(tmp_path):
    (tmp_path / "post.log").write_text("thd = 0.001\nTraceback (most recent call last):\n")
    with pytest.raises(distortion.DistortionError, match="Traceback"):
        distortion.read_figures(tmp_path / "post.log")


def test_table_lists_a_failed_case(tmp_path):
    runs = tmp_path / "runs"
    good = runs / "tt_fsig_500.0"
    good.mkdir(parents=True)
    (good / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param fsig=500.0\n")
    (good / "cells.spice").write_text("* The cells\n* gm1, extracted by Magic\n.subckt gm1 VDD VSS\n.ends\n")
    (good / "distortion.txt").write_text("0 0 0 0\n")
    (good / "post.log").write_text("frequency = 500\nperiods = 1\ngain_db = 39.9\nfundamental = 0.197\n"
                                   "h2_dbc = -90\nh3_dbc = -80\nh4_dbc = -95\nh5_dbc = -100\n"
                                   "thd = 0.0001\nthd_db = -80\ndrift = 0\n")
    bad = runs / "ss_hot_fsig_500.0"
    bad.mkdir()
    (bad / "run.sp").write_text("* run at ss, 1.62 V, 125 C, res high, cap high\n.param fsig=500.0\n")
    (bad / "cells.spice").write_text("* The cells\n* gm1, extracted by Magic\n.subckt gm1 VDD VSS\n.ends\n")
    (bad / "run.log").write_text("Error: no such vector\n")
    rows = [distortion.case_row(runs, corner, frequency) for frequency in distortion.FREQUENCIES
            for corner in distortion.CORNERS]
    assert rows[0]["failure"] is None and rows[0]["thd"] == pytest.approx(1e-4)
    assert rows[0]["view"] == "gm1 extracted"
    assert "no waveform" in rows[1]["failure"]
    assert all(row["failure"] == "no run folder" for row in rows[2:])
    text = "\n".join(distortion.table_lines(rows, "distortion-test", "2026-12-24", "0000000"))
    assert text.startswith(".. Generated by benches/distortion.py")
    assert "The run at ss_hot and 500 Hz failed" in text
    assert text.count("failed") >= 7
