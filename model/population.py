# ============================================================================
# population.py  trimmed offset over many drawn amplifiers
# ============================================================================
from dataclasses import dataclass

import numpy as np

from model.slicing import SLICES, draw_search, draw_trimmed, search, shares, trimmed_offset
from model.table import ModelError

SET_SIZE = 16


@dataclass
class Spread:
    mean: float
    sigma: float


@dataclass
class Population:
    offset: Spread
    gain: Spread
    threshold: Spread
    fixed: Spread


# ----------------------------------------------------------------------------
# Distributions from the table
# ----------------------------------------------------------------------------
# Slice offsets and gains are pooled over every slice of every seed. The
# threshold and the fixed part have one value a seed.


def spread(values, name):
    """Mean and sample deviation of a quantity over the table."""
    values = np.ravel(np.asarray(values, float))
    if values.size < 2:
        raise ModelError(f"the spread of {name} needs two values at least, the table has {values.size}")
    return Spread(float(values.mean()), float(values.std(ddof=1)))


def population(records):
    """The distributions that the table's seeds give at its corner."""
    if len({record.corner for record in records}) != 1:
        raise ModelError(f"the table mixes corners {sorted({record.corner for record in records})}")
    return Population(
        offset=spread([record.offsets for record in records], "slice offsets"),
        gain=spread([record.gains for record in records], "slice gains"),
        threshold=spread([record.threshold for record in records], "the comparator threshold"),
        fixed=spread([record.fixed for record in records], "the fixed offset"),
    )


def draw(population, count, seed):
    """Slice offsets and gains (count x 8), thresholds and fixed parts (count)."""
    if count < SET_SIZE:
        raise ModelError(f"{count} draws are fewer than one set of {SET_SIZE}")
    rng = np.random.default_rng(seed)
    offsets = rng.normal(population.offset.mean, population.offset.sigma, (count, SLICES))
    gains = rng.normal(population.gain.mean, population.gain.sigma, (count, SLICES))
    thresholds = rng.normal(population.threshold.mean, population.threshold.sigma, count)
    fixed = rng.normal(population.fixed.mean, population.fixed.sigma, count)
    if np.any(gains <= 0):
        raise ModelError(f"slice gains of {population.gain.mean:.3g} +- {population.gain.sigma:.3g} S "
                         f"drew a gain at or under zero")
    return offsets, gains, thresholds, fixed


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------


def untrimmed(slice_shares, fixed):
    """All slices on as drawn, FLP = 0."""
    return np.asarray(slice_shares).sum(axis=-1) + fixed


def trimmed(slice_shares, thresholds, fixed):
    """Offset with the code that the search finds."""
    codes, _ = draw_search(slice_shares, thresholds)
    return draw_trimmed(slice_shares, codes, fixed)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def ratio(untrimmed_offsets, trimmed_offsets):
    """RMS ratio of untrimmed to trimmed offset."""
    return rms(untrimmed_offsets) / rms(trimmed_offsets)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.ravel(np.asarray(values, float))
    return float(values[np.argmax(np.abs(values))])


# ----------------------------------------------------------------------------
# Sets of seeds
# ----------------------------------------------------------------------------
# The draws are cut into disjoint sets of 16, as CI runs 16 seeds. A remainder
# under 16 is left out.


def set_ratios(untrimmed_offsets, trimmed_offsets, size=SET_SIZE):
    """RMS ratio of each set of size consecutive draws."""
    sets = len(untrimmed_offsets) // size
    if sets < 1:
        raise ModelError(f"{len(untrimmed_offsets)} draws are fewer than one set of {size}")
    before = np.reshape(untrimmed_offsets[:sets * size], (sets, size))
    after = np.reshape(trimmed_offsets[:sets * size], (sets, size))
    return np.sqrt(np.mean(before ** 2, axis=1) / np.mean(after ** 2, axis=1))


def percentile_of(value, ratios):
    """Percent of the sets whose ratio lies under value."""
    ratios = np.asarray(ratios, float)
    if ratios.size == 0:
        raise ModelError("no set ratios to place a ratio among")
    return float(100 * np.mean(ratios < value))


def share_under(limit, ratios):
    return percentile_of(limit, ratios) / 100


# ----------------------------------------------------------------------------
# The table's own seeds
# ----------------------------------------------------------------------------


@dataclass
class SeedTrim:
    seed: int
    code: int
    ideal_code: int
    untrimmed: float
    trimmed: float
    trimmed_ideal: float


def seed_trim(record):
    """Codes and offsets of one seed from its own block runs."""
    slice_shares = shares(record.offsets, record.gains)
    code, _ = search(slice_shares, record.threshold)
    ideal_code, _ = search(slice_shares, 0.0)
    return SeedTrim(
        seed=record.seed, code=code, ideal_code=ideal_code,
        untrimmed=sum(slice_shares) + record.fixed,
        trimmed=trimmed_offset(slice_shares, code, record.fixed),
        trimmed_ideal=trimmed_offset(slice_shares, ideal_code, record.fixed),
    )
