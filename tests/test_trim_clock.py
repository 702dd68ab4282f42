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


def test_edges_sit_a_half_period_apart():
    times = corners()
    rising = [time for time in times if 25e-6 < time < 25e-6 + 1e-8]
    falling = [time for time in times if 50e-6 < time < 50e-6 + 1e-8]
    assert len(rising) == len(falling) == 16
    assert falling[0] - rising[0] == 25e-6
