# ============================================================================
# collect.py  model table from a sign-off run
# ============================================================================
import argparse
import re
import shlex
import sys
from pathlib import Path

from model.table import ModelError, read_table, write_table

RUN     = "build/signoff/hammer_slice"
SEEDS   = "spec/model/tt_sample_{sample}/model_table.txt"
NOISE   = "spec/noise/ss_hot*/run.log"
OUTPUT  = "model/tables/tt.txt"
SAMPLES = 16

NOISE_LINE = re.compile(r"^\s*vn_50k\s*=\s*(\S+)\s*$", re.MULTILINE)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.collect",
                                     description="Gather the model bench's seed tables and the noise bench's vn_50k.")
    parser.add_argument("--run", default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--seeds", default=SEEDS, help=f"seed table in the run, {{sample}} numbered (default {SEEDS})")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples 1 to this (default {SAMPLES})")
    parser.add_argument("--noise", default=NOISE, help=f"noise bench logs in the run, a pattern (default {NOISE})")
    parser.add_argument("--output", default=OUTPUT, help=f"table to write (default {OUTPUT})")
    return parser.parse_args(argv)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------


def seed_tables(run, pattern, samples):
    """Every sample's seed table; a missing one fails."""
    paths = [run / pattern.format(sample=sample) for sample in range(1, samples + 1)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        shown = ", ".join(missing[:3]) + (", ..." if len(missing) > 3 else "")
        raise ModelError(f"{len(missing)} of {samples} seed tables are missing: {shown}")
    return paths


def noise(run, pattern):
    """The largest vn_50k in the noise bench's logs, and the log it came from."""
    paths = sorted(run.glob(pattern))
    if not paths:
        raise ModelError(f"no noise bench log matches {run / pattern}")

    found = []
    for path in paths:
        values = NOISE_LINE.findall(path.read_text(errors="replace"))
        if len(values) != 1:
            raise ModelError(f"{path}: {len(values)} vn_50k lines, one expected")
        try:
            value = float(values[0])
        except ValueError:
            raise ModelError(f"{path}: vn_50k {values[0]!r} is not a number") from None
        if not 0 < value < 1e-6:
            raise ModelError(f"{path}: vn_50k = {values[0]} is not a noise density in V/rtHz")
        found.append((value, path))
    return max(found)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def collect(run, seeds, samples, noise_pattern, output, command):
    run = Path(run)
    records = read_table(seed_tables(run, seeds, samples))
    corners = sorted({record.corner for record in records})
    if len(corners) != 1:
        raise ModelError(f"the seed tables of {run} mix corners {corners}")
    vn_50k, log = noise(run, noise_pattern)
    for record in records:
        record.vn_50k = vn_50k

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    write_table(output, records, "model/collect.py", notes=[
        "Generated, do not edit. Regenerate with",
        command,
        f"Seed tables from the model bench of the run in {run}.",
        f"vn_50k from {log}, a .noise estimate with the choppers static.",
    ])
    return records


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    command = shlex.join(["python3", "-m", "model.collect", *argv])
    try:
        records = collect(options.run, options.seeds, options.samples, options.noise, options.output, command)
    except ModelError as error:
        print(f"model.collect: {error}", file=sys.stderr)
        return 1
    print(f"{options.output}: {len(records)} seeds at {records[0].corner}, vn_50k = {records[0].vn_50k:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
