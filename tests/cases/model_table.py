# ============================================================================
# model_table.py  synthetic seed table for the model tests
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.slicing import SLICES, shares  # noqa: E402
from model.table import SeedRecord, write_table  # noqa: E402

OUTPUT = Path(__file__).with_suffix(".txt")

# Values near the budgets of the design
SEEDS          = 16
OFFSET_SIGMA   = 1.5e-3
GAIN           = 21.3e-6
GAIN_SIGMA     = 0.3e-6
MILLER         = 40e-12
CHOP_FREQUENCY = 50e3
INTEGRATION    = 1.1e7
THRESHOLD_O1   = (1e-3, 4e-3)
FIXED_SIGMA    = 30e-6
VN_50K         = 27e-9


def record(seed, rng):
    offsets = rng.normal(0, OFFSET_SIGMA, SLICES)
    gains = rng.normal(GAIN, GAIN_SIGMA, SLICES)
    gm1 = gains.sum()
    threshold_o1 = rng.normal(*THRESHOLD_O1)
    fixed = rng.normal(0, FIXED_SIGMA)
    return SeedRecord(
        corner="tt", seed=seed, gm1=float(gm1), miller=MILLER, chop_frequency=CHOP_FREQUENCY,
        threshold=float(threshold_o1 / (INTEGRATION * gm1)), threshold_o1=float(threshold_o1),
        integration=INTEGRATION, fixed=float(fixed),
        vos_untrimmed=float(sum(shares(list(offsets), list(gains))) + fixed),
        offsets=[float(value) for value in offsets], gains=[float(value) for value in gains], vn_50k=VN_50K,
    )


def main():
    rng = np.random.default_rng(12)
    records = [record(seed, rng) for seed in range(1, SEEDS + 1)]
    write_table(OUTPUT, records, "tests/cases/model_table.py", notes=[
        "Written for the tests, drawn at random near the budgets of the design.",
        "No simulation stands behind these values. Regenerate with",
        "python3 tests/cases/model_table.py",
    ])


if __name__ == "__main__":
    main()
