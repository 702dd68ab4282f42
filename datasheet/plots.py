# ============================================================================
# plots.py  figures of the datasheet
# ============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from datasheet import tables  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
RIPPLE_SHOWN = 3


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def gain(run, curves, path):
    """Static closed loop from the AC decks, with the chopped gain of tb at 500 Hz."""
    chopped = dict(run.rows("gain"))
    figure, axes = plt.subplots(figsize=(7.5, 4.2))
    for corner in tables.CORNERS:
        frequency, gain_db = curves[corner]
        axes.semilogx(frequency, gain_db, color=COLOURS[corner], label=f"{corner}, static (.ac)")
        axes.plot([500.0], [chopped[corner]], "o", color=COLOURS[corner], markerfacecolor="none",
                  label=f"{corner}, chopped (tb)")
    axes.axhspan(39.6, 40.4, color="0.9", zorder=0, label="specification at 500 Hz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("closed-loop gain (dB)")
    axes.set_ylim(0, 45)
    axes.grid(True, which="both", color="0.85", linewidth=0.5)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    axes.set_title(f"Closed-loop gain, run {run.name}, {run.view('stab')}", fontsize=10)
    footnote(figure, "Lines: .ac of the static closed loop (choppers static) on the stab decks of the run. "
                     "Circles: chopped transient of tb, 1 mV at 500 Hz.")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def ripple(run, path):
    """The worst and least ripple waveforms at ss_hot, and every seed's peak to peak."""
    values = [(where, value) for where, value in run.rows("ripple")]
    if len(values) != len(tables.SEEDS):
        raise tables.SourceError(f"{len(values)} ripple values in the run, {len(tables.SEEDS)} expected")
    seeds = [int(where.split()[-1]) for where, _ in values]
    worst_seed = seeds[int(np.argmax([value for _, value in values]))]
    least_seed = seeds[int(np.argmin([value for _, value in values]))]
    figure, (trace_axes, bar_axes) = plt.subplots(1, 2, figsize=(9, 3.8), gridspec_kw={"width_ratios": [3, 2]})
    period = 1 / measure.CHOP_FREQUENCY
    for seed, colour in ((worst_seed, "tab:red"), (least_seed, "tab:blue")):
        time, (output,) = measure.read_wrdata(run.main / f"spec/trim/ss_hot_sample_{seed}/ripple.txt", 1)
        shown = time >= time[-1] - RIPPLE_SHOWN * period
        since = time[shown] - time[shown][0]
        trace = output[shown] - np.polyval(np.polyfit(since, output[shown], 1), since)
        trace_axes.plot(since * 1e6, trace * 1e3, color=colour, linewidth=0.8, label=f"seed {seed}")
    trace_axes.set_xlabel("time (us), last three chopping periods")
    trace_axes.set_ylabel("v(OUTP,OUTN) less its linear trend (mV)")
    trace_axes.legend(fontsize=7)
    trace_axes.grid(True, color="0.85", linewidth=0.5)
    bar_axes.bar(seeds, [value * 1e3 for _, value in values], color="0.5")
    bar_axes.axhline(100, color="tab:red", linestyle="--", linewidth=0.8, label="specification, 100 mV")
    bar_axes.set_xlabel("seed")
    bar_axes.set_xticks(seeds[::3])
    bar_axes.set_ylabel("ripple at fchop, peak to peak (mV)")
    bar_axes.set_yscale("log")
    bar_axes.legend(fontsize=7)
    figure.suptitle(f"Output ripple, ss_hot, trimmed codes, run {run.name}, {run.view('trim')}", fontsize=10)
    footnote(figure, "Ripple transient of the trim bench, 0.2 ms from RESET with each seed's code.")
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def offsets(run, path):
    """Untrimmed and trimmed first-stage offset of every seed at every corner."""
    figure, grid = plt.subplots(2, 2, figsize=(8.5, 5.5), sharex=True, sharey=True)
    seeds = list(tables.SEEDS)
    for axes, corner in zip(grid.flat, tables.CORNERS):
        found = tables.seed_figures(run, "trim", corner, ("vos_untrimmed", "vos_trimmed_signed"))
        before = [found[seed]["vos_untrimmed"] * 1e3 for seed in seeds]
        after = [found[seed]["vos_trimmed_signed"] * 1e3 for seed in seeds]
        axes.plot(seeds, before, "o", color="0.55", markersize=4, label="FLP = 0")
        axes.plot(seeds, after, "s", color=COLOURS[corner], markersize=4, label="trimmed")
        axes.vlines(seeds, before, after, color="0.8", linewidth=0.8)
        axes.axhline(0, color="0.3", linewidth=0.5)
        axes.set_title(corner, fontsize=9)
        axes.grid(True, color="0.9", linewidth=0.5)
    for axes in grid[1]:
        axes.set_xlabel("seed")
        axes.set_xticks(seeds[::3])
    for axes in grid[:, 0]:
        axes.set_ylabel("first-stage offset (mV)")
    grid[0, 0].legend(fontsize=7)
    figure.suptitle(f"Offset before and after trim, 16 seeds, run {run.name}, {run.view('trim')}", fontsize=10)
    footnote(figure, "Trim bench: code found at 27 C and 1.8 V in each corner's process, offsets read at the corner.")
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(path, dpi=110)
    plt.close(figure)
