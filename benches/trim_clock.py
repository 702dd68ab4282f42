# ============================================================================
# trim_clock.py  writes the trim clock source with resolved edges
# ============================================================================
import sys
from pathlib import Path

PERIOD = 50e-6
FIRST  = 25e-6
EDGE   = 5e-9
SPACE  = 0.5e-9
WINDOW = 8e-9


def edge(start, rising):
    points = []
    for step in range(1, round(WINDOW / SPACE) + 1):
        time = start + step * SPACE
        share = min(1.0, step * SPACE / EDGE)
        level = share if rising else 1.0 - share
        points.append(f"{time * 1e9:.2f}n {{high*{level:.2f}}}")
    return points


def ramp(start, rising):
    return [f"{(start + EDGE) * 1e9:.0f}n {{high*{1.0 if rising else 0.0:.2f}}}"]


# Cycles of the clock: the search takes 30, and the system bench with its
# read-out 45.
CYCLES = 45


def cycle(start, resolved):
    """One period from a rising edge, with resolved edges or plain ramps."""
    shape = edge if resolved else ramp
    return [*shape(start, True), f"{(start + PERIOD / 2) * 1e9:.0f}n {{high}}", *shape(start + PERIOD / 2, False),
            f"{(start + PERIOD) * 1e9:.0f}n 0"]


def source():
    points = ["0 0", f"{FIRST * 1e9:.0f}n 0"]
    for index in range(CYCLES):
        points += cycle(FIRST + index * PERIOD, index % 2 == 0)
    lines = ["* " + "=" * 76,
             "* trim_clock.spice  trim clock with resolved edges, written by trim_clock.py",
             "* " + "=" * 76,
             "* The comparator regenerates, and EQ and the slice pattern switch, within a",
             "* few nanoseconds of the rising edge that closes an integration and of the",
             "* falling edge after it, which come every other cycle from the first edge. A",
             "* corner every 0.5 ns there keeps the simulator from taking a whole",
             "* regeneration in one time step, which read a comparison of -0.46 V as",
             "* positive at ss. ngspice sets no breakpoints in the repeats of a PWL with",
             "* r=, so every cycle is written out. After the last cycle the clock is held",
             "* low, for the bench that stops clocking once the code has been read out.",
             ".subckt trim_clock out params: high=1.8", "vclock out 0 pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + "  ".join(points[index:index + 6]))
    lines += ["+ )", ".ends trim_clock"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(sys.argv[1]).write_text(source())
