# ============================================================================
# __main__.py  population figures of the slicing trim
# ============================================================================
import argparse
import sys
import textwrap

import numpy as np

from model.population import (SET_SIZE, draw, percentile_of, population, ratio, rms, seed_trim,
                              set_ratios, share_under, spread, trimmed, untrimmed, worst)
from model.slicing import draw_shares, ripple
from model.table import ModelError, read_table

TABLE = "model/tables/tt.txt"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="Trimmed offset, ripple and noise of hammer-slice from its block runs.")
    parser.add_argument("--table", nargs="+", default=[TABLE], help=f"seed tables (default {TABLE})")
    parser.add_argument("--draws", type=int, default=20000, help="amplifiers drawn (default 20000)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draws (default 1)")
    parser.add_argument("--place", type=float, help="a 16-seed ratio to place among the sets of draws")
    return parser.parse_args(argv)


def line(name, value, form="{:.3f}"):
    print(f"{name:<34}= {form.format(value) if isinstance(value, float) else value}")


def rule(title):
    print(f"# {'-' * 76}\n# {title}\n# {'-' * 76}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def figures(records, count, seed):
    spreads = population(records)
    offsets, gains, thresholds, fixed = draw(spreads, count, seed)
    slice_shares = draw_shares(offsets, gains)

    before = untrimmed(slice_shares, fixed)
    after = trimmed(slice_shares, thresholds, fixed)
    after_ideal = trimmed(slice_shares, 0.0, fixed)
    sets = set_ratios(before, after)

    gm1 = float(np.mean([record.gm1 for record in records]))
    miller = float(np.mean([record.miller for record in records]))
    chop_frequency = float(np.mean([record.chop_frequency for record in records]))

    seeds = [seed_trim(record) for record in records]
    seeds_before = [seed.untrimmed for seed in seeds]
    noise = [record.vn_50k for record in records if record.vn_50k is not None]
    return dict(
        spreads=spreads, before=before, after=after, sets=sets,
        ratio=ratio(before, after), ratio_ideal=ratio(before, after_ideal),
        gm1=gm1, miller=miller, chop_frequency=chop_frequency,
        seeds=seeds, table_ratio=ratio(seeds_before, [seed.trimmed for seed in seeds]),
        table_ratio_ideal=ratio(seeds_before, [seed.trimmed_ideal for seed in seeds]),
        noise=max(noise) if noise else None,
        threshold_from_o1=spread([record.threshold_o1 / (record.integration * record.gm1) for record in records],
                                 "the threshold from O1"),
    )


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def report(records, result, options):
    spreads, sets = result["spreads"], result["sets"]
    worst_before, worst_after = worst(result["before"]), worst(result["after"])
    loss = 1 - result["ratio"] / result["ratio_ideal"]
    ripple_before = ripple(worst_before, result["gm1"], result["chop_frequency"], result["miller"])
    ripple_after = ripple(worst_after, result["gm1"], result["chop_frequency"], result["miller"])

    rule(f"Table, {len(records)} seeds at {records[0].corner}")
    line("table", " ".join(options.table))
    line("corner", records[0].corner)
    line("table_seeds", len(records))
    line("slice_offset_mean_uV", 1e6 * spreads.offset.mean, "{:+.2f}")
    line("slice_offset_sigma_uV", 1e6 * spreads.offset.sigma, "{:.2f}")
    line("slice_gain_mean_uS", 1e6 * spreads.gain.mean, "{:.4f}")
    line("slice_gain_sigma_uS", 1e6 * spreads.gain.sigma, "{:.4f}")
    line("threshold_mean_uV", 1e6 * spreads.threshold.mean, "{:+.3f}")
    line("threshold_sigma_uV", 1e6 * spreads.threshold.sigma, "{:.3f}")
    line("threshold_from_o1_mean_uV", 1e6 * result["threshold_from_o1"].mean, "{:+.3f}")
    line("threshold_from_o1_sigma_uV", 1e6 * result["threshold_from_o1"].sigma, "{:.3f}")
    line("fixed_mean_uV", 1e6 * spreads.fixed.mean, "{:+.2f}")
    line("fixed_sigma_uV", 1e6 * spreads.fixed.sigma, "{:.2f}")
    line("gm1_uS", 1e6 * result["gm1"], "{:.2f}")
    line("miller_pF", 1e12 * result["miller"], "{:.2f}")
    line("chop_frequency_kHz", 1e-3 * result["chop_frequency"], "{:.3f}")

    rule(f"Population, {options.draws} draws, seed {options.seed}")
    line("draws", options.draws)
    line("draw_seed", options.seed)
    line("untrimmed_rms_uV", 1e6 * rms(result["before"]), "{:.2f}")
    line("trimmed_rms_uV", 1e6 * rms(result["after"]), "{:.2f}")
    line("ratio", result["ratio"])
    line("ratio_ideal", result["ratio_ideal"])
    line("comparator_loss_pct", 100 * loss, "{:.2f}")
    line("trimmed_worst_uV", 1e6 * worst_after, "{:+.2f}")
    line("trimmed_p999_uV", 1e6 * float(np.percentile(np.abs(result["after"]), 99.9)), "{:.2f}")
    line("untrimmed_worst_uV", 1e6 * worst_before, "{:+.2f}")
    line("ripple_untrimmed_worst_mVpp", 1e3 * ripple_before, "{:.2f}")
    line("ripple_trimmed_worst_mVpp", 1e3 * ripple_after, "{:.2f}")

    rule(f"Sets of {SET_SIZE} draws")
    line("sets", len(sets))
    line("set_ratio_median", float(np.median(sets)))
    line("set_ratio_p5", float(np.percentile(sets, 5)))
    line("set_ratio_p95", float(np.percentile(sets, 95)))
    line("sets_under_2p5_pct", 100 * share_under(2.5, sets), "{:.2f}")
    line("sets_under_4_pct", 100 * share_under(4.0, sets), "{:.2f}")
    line("table_ratio", result["table_ratio"])
    line("table_ratio_ideal", result["table_ratio_ideal"])
    line("table_ratio_percentile", percentile_of(result["table_ratio"], sets), "{:.1f}")
    if options.place is not None:
        line("placed_ratio", options.place)
        line("placed_ratio_percentile", percentile_of(options.place, sets), "{:.1f}")

    rule("Noise, a .noise estimate with the choppers static")
    if result["noise"] is None:
        line("vn_50k_nV_rtHz", "missing")
    else:
        line("vn_50k_nV_rtHz", 1e9 * result["noise"], "{:.2f}")

    rule("Seeds of the table")
    # untrimmed from the shares and fixed part, against the transistors' own
    print(f"{'seed':>6}  {'FLP[7:0]':>8}  {'ideal':>8}  {'untrimmed_uV':>12}  {'transistors_uV':>14}  "
          f"{'trimmed_uV':>10}")
    for record, seed in zip(records, result["seeds"]):
        print(f"{seed.seed:>6}  {seed.code:08b}  {seed.ideal_code:08b}  {1e6 * seed.untrimmed:>+12.2f}  "
              f"{1e6 * record.vos_untrimmed:>+14.2f}  {1e6 * seed.trimmed:>+10.2f}")

    print()
    print(summary(records, result, options, loss, worst_after, ripple_after))


def summary(records, result, options, loss, worst_after, ripple_after):
    sets = result["sets"]
    text = (f"Over {options.draws} amplifiers drawn from the {len(records)} seeds of {' '.join(options.table)} at "
            f"{records[0].corner}, the search lowers the RMS first-stage offset from "
            f"{1e6 * rms(result['before']):.0f} uV to {1e6 * rms(result['after']):.0f} uV, a ratio of "
            f"{result['ratio']:.2f}. An ideal comparator would give {result['ratio_ideal']:.2f}, so the comparator "
            f"costs {100 * loss:.1f}% of it. Sets of {SET_SIZE} seeds give a median ratio of "
            f"{np.median(sets):.2f}, and {100 * share_under(2.5, sets):.1f}% of them fall under 2.5. The table's "
            f"own seeds give {result['table_ratio']:.2f}, at the {percentile_of(result['table_ratio'], sets):.0f}th "
            f"percentile of the sets.")
    if options.place is not None:
        text += (f" A set with a ratio of {options.place:.2f} lies at the "
                 f"{percentile_of(options.place, sets):.0f}th percentile.")
    text += (f" The worst trimmed offset is {1e6 * abs(worst_after):.0f} uV, which gives {1e3 * ripple_after:.1f} mV "
             f"of ripple peak to peak with Gm1 and Cm of the table.")
    if result["noise"] is not None:
        text += (f" The input noise at 50 kHz is {1e9 * result['noise']:.1f} nV/rtHz, an estimate from .noise with "
                 f"the choppers static.")
    return textwrap.fill(text, 100)


def main(argv=None):
    options = arguments(argv)
    try:
        records = read_table(options.table)
        result = figures(records, options.draws, options.seed)
        report(records, result, options)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if result["noise"] is None:
        print("model: the table holds no vn_50k from the noise bench", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
