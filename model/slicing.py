# ============================================================================
# slicing.py  polarity search and trimmed offset of the eight slices
# ============================================================================
import math

import numpy as np

SLICES = 8
STAGES = 3

# ----------------------------------------------------------------------------
# Search order
# ----------------------------------------------------------------------------
# Eight single slices, then four pairs, then two quads, as trim_ctrl compares
# them. Groups are counted from zero, so the even ones are the odd groups of
# the search and are flipped on a decision of 1.


def groups():
    """Slice indices of each comparison, in search order."""
    order = []
    for stage in range(STAGES):
        size = 1 << stage
        order += [list(range(first, first + size)) for first in range(0, SLICES, size)]
    return order


COMPARISONS = len(groups())


def comparison_count(slices):
    """Comparisons of a search over a power of two of slices: 2 x (slices - 1)."""
    if slices < 2 or slices & (slices - 1):
        raise ValueError(f"{slices} slices is not a power of two of at least 2")
    return 2 * (slices - 1)


def signs(code):
    """+1 for a slice as drawn, -1 for a flipped one, from the 8-bit code."""
    if not 0 <= code < 1 << SLICES:
        raise ValueError(f"code {code} is not {SLICES} bits")
    return [-1 if code >> bit & 1 else 1 for bit in range(SLICES)]


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
# A slice's share is its own offset weighted by its part of Gm1, gm_i / sum(gm),
# so the shares add to the offset with all eight slices enabled.


def shares(offsets, gains):
    """Each slice's share of the first-stage offset."""
    if len(offsets) != SLICES or len(gains) != SLICES:
        raise ValueError(f"{len(offsets)} offsets and {len(gains)} gains, {SLICES} of each expected")
    if not all(math.isfinite(gain) and gain > 0 for gain in gains):
        raise ValueError("every slice gain must be positive")
    total = sum(gains)
    return [offset * gain / total for offset, gain in zip(offsets, gains)]


def trimmed_offset(slice_shares, code, fixed=0.0):
    """First-stage offset with the code on the slices; the fixed part does not flip."""
    return sum(sign * share for sign, share in zip(signs(code), slice_shares)) + fixed


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# The first stage inverts from vg to O1, so a positive input offset drives
# v(O1P,O1N) negative in trim mode. The comparator's threshold is referred to
# the gm1 input with all eight slices' Gm1, like the shares, and the decision
# is 1 where v(O1P,O1N) lies above it.
O1_SIGN = -1


def decision(group_sum, threshold=0.0):
    """Comparator output for a group whose shares add to group_sum."""
    return int(O1_SIGN * group_sum > threshold)


def search(slice_shares, threshold=0.0):
    """The code that the logic finds, and the decision of each comparison."""
    code, decisions = 0, []
    for index, group in enumerate(groups()):
        sign = signs(code)
        taken = decision(sum(sign[slice] * slice_shares[slice] for slice in group), threshold)
        decisions.append(taken)
        if taken != index % 2:
            code ^= sum(1 << slice for slice in group)
    return code, decisions


# ----------------------------------------------------------------------------
# Populations
# ----------------------------------------------------------------------------
# The same search over many draws at once, one draw a row. Each row must give
# the code of search() on that row.


def draw_shares(offsets, gains):
    """shares() of every row of slice offsets and gains."""
    offsets, gains = np.asarray(offsets, float), np.asarray(gains, float)
    if offsets.shape != gains.shape or offsets.shape[-1] != SLICES:
        raise ValueError(f"offsets {offsets.shape} and gains {gains.shape} need {SLICES} columns each")
    if not np.all(np.isfinite(gains) & (gains > 0)):
        raise ValueError("every slice gain must be positive")
    return offsets * gains / gains.sum(axis=-1, keepdims=True)


def draw_signs(codes):
    """signs() of every code, one row a code."""
    bits = np.asarray(codes)[..., None] >> np.arange(SLICES) & 1
    return 1 - 2 * bits


def draw_search(slice_shares, thresholds=0.0):
    """search() of every row: the codes and a row of decisions for each."""
    slice_shares = np.asarray(slice_shares, float)
    thresholds = np.broadcast_to(np.asarray(thresholds, float), slice_shares.shape[:-1])
    codes = np.zeros(slice_shares.shape[:-1], dtype=np.int64)
    decisions = []
    for index, group in enumerate(groups()):
        group_sum = (draw_signs(codes)[..., group] * slice_shares[..., group]).sum(axis=-1)
        taken = (O1_SIGN * group_sum > thresholds).astype(np.int64)
        decisions.append(taken)
        codes ^= np.where(taken != index % 2, sum(1 << slice for slice in group), 0)
    return codes, np.stack(decisions, axis=-1)


def draw_trimmed(slice_shares, codes, fixed=0.0):
    """trimmed_offset() of every row."""
    return (draw_signs(codes) * np.asarray(slice_shares, float)).sum(axis=-1) + fixed


# ----------------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------------


def ripple(offset, gm1, chop_frequency, miller):
    """Output ripple at fchop, peak to peak: Vos Gm1 / (2 fchop Cm)."""
    if chop_frequency <= 0 or miller <= 0:
        raise ValueError("the chopping frequency and Cm must be positive")
    return abs(offset) * gm1 / (2 * chop_frequency * miller)
