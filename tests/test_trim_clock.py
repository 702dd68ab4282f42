# ============================================================================
# test_trim_clock.py  the committed trim clock matches its generator
# ============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_clock  # noqa: E402


def corners(name):
    text = trim_clock.source()
    body = re.search(rf"\.subckt {name} .*?\.ends {name}", text, re.S)
    assert body, f"no subcircuit {name}"
    times = re.findall(r"([\d.]+)n ", body[0])
    return [float(time) * 1e-9 for time in times]


def near(times, edge):
    return [time for time in times if edge + 1e-12 < time < edge + 1e-8]


def test_committed_file_is_current():
    assert (ROOT / "benches/trim_clock.spice").read_text() == trim_clock.source()


def test_corners_rise_in_time():
    for name in ("trim_clock", "trim_clock_burst"):
        times = corners(name)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_fine_edges_every_other_cycle():
    times = corners("trim_clock")
    assert len(near(times, 25e-6)) == len(near(times, 50e-6)) == 16
    assert len(near(times, 75e-6)) == len(near(times, 100e-6)) == 1
    assert times[-1] == 125e-6


def test_burst_repeats_the_clock_and_stops():
    times = corners("trim_clock_burst")
    assert len(near(times, 1025e-6)) == len(near(times, 1050e-6)) == 16
    assert len(near(times, 1075e-6)) == len(near(times, 1100e-6)) == 1
    assert times[-1] == 25e-6 + trim_clock.BURST * 50e-6
