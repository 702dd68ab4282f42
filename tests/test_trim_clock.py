# ============================================================================
# test_trim_clock.py  the committed trim clock matches its generator
# ============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_clock  # noqa: E402


def corners():
    times = re.findall(r"([\d.]+)n ", trim_clock.source())
    return [float(time) * 1e-9 for time in times]


def near(times, edge):
    return [time for time in times if edge + 1e-12 < time < edge + 1e-8]


def test_committed_file_is_current():
    assert (ROOT / "benches/trim_clock.spice").read_text() == trim_clock.source()


def test_corners_rise_in_time():
    times = corners()
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_fine_edges_every_other_cycle():
    times = corners()
    assert len(near(times, 25e-6)) == len(near(times, 50e-6)) == 16
    assert len(near(times, 75e-6)) == len(near(times, 100e-6)) == 1


def test_every_cycle_written_out():
    # ngspice sets no breakpoints in the repeats of a PWL with r=, so the
    # comparisons late in the search need their own corners.
    text = trim_clock.source()
    assert ") r=" not in text
    times = corners()
    assert len(near(times, 1425e-6)) == len(near(times, 1450e-6)) == 16
    assert len(near(times, 1475e-6)) == len(near(times, 1500e-6)) == 1


def test_clock_stops_after_its_cycles():
    times = corners()
    assert times[-1] == 25e-6 + trim_clock.CYCLES * 50e-6
