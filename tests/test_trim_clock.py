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
    text = trim_clock.source()
    times = re.findall(r"([\d.]+)n ", text)
    return [float(time) * 1e-9 for time in times]


def test_committed_file_is_current():
    assert (ROOT / "benches/trim_clock.spice").read_text() == trim_clock.source()


def test_corners_rise_in_time():
    times = corners()
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_fine_edges_every_other_cycle():
    times = corners()
    def near(edge):
        return [time for time in times if edge + 1e-12 < time < edge + 1e-8]
    assert len(near(25e-6)) == len(near(50e-6)) == 16
    assert len(near(75e-6)) == len(near(100e-6)) == 1
    assert times[-1] == 125e-6
