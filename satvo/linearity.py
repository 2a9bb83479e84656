# ==============================================================================
# linearity.py : DNL and INL from transition levels or a code histogram
# ==============================================================================

import numpy as np

BITS  = 10
CODES = 2 ** BITS


def from_transitions(levels):
    """DNL and INL in LSB of codes 1 to 1022, end-point fit.

    levels[k - 1] is the input at which the code first reaches k, for k = 1 to 1023. The LSB is the mean width
    of the inner codes, so a gain error does not show.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise ValueError(f"{CODES - 1} transition levels are needed, not {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a transition level is not a finite number")
    widths = np.diff(levels)
    lsb = widths.mean()
    if lsb <= 0:
        raise ValueError("the transition levels do not rise")
    dnl = widths / lsb - 1
    inl = (levels[:-1] - levels[0]) / lsb - np.arange(CODES - 2)
    return {"dnl": dnl, "inl": inl}


def from_histogram(counts):
    """DNL and INL of a linear ramp's code counts; the end codes, which collect the overrange, are dropped."""
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (CODES,):
        raise ValueError(f"a histogram has {CODES} counts, not {counts.size}")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise ValueError("counts must be whole numbers, none negative")
    if counts[1:-1].sum() == 0:
        raise ValueError("no hit lies on an inner code")
    levels = np.concatenate([[0.0], np.cumsum(counts[1:-1])])
    return from_transitions(levels)


def histogram(codes):
    codes = np.asarray(codes)
    if codes.size == 0 or np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= CODES:
        raise ValueError("codes must be whole numbers from 0 to 1023")
    return np.bincount(codes.astype(int), minlength=CODES)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])
