# ----------------------------------------------------------------------------
# trim.py  production offset-trim search on zero-input code histograms
# ----------------------------------------------------------------------------
"""Binary search over trim[5:0] from the MSB. A higher trim code raises dout."""

import numpy as np

BITS = 6
CENTRE = 32
TARGET = 512.5          # a zero input sits on the 512/513 transition
CODES = 1024
SAMPLES = 256           # zero-input conversions a step on the tester


class HistogramError(ValueError):
    """The histogram can't be trusted for a trim decision."""


def mean_code(histogram, samples=SAMPLES):
    """Mean code of a histogram given as 1024 counts. Refuses anything else."""
    counts = np.asarray(histogram)
    if counts.shape != (CODES,):
        raise HistogramError(f"a histogram has {CODES} bins, this one has shape {counts.shape}")
    if not np.issubdtype(counts.dtype, np.integer) and not np.all(np.mod(counts, 1) == 0):
        raise HistogramError("counts must be whole numbers")
    if np.any(counts < 0):
        raise HistogramError("a count is negative")
    if counts.sum() != samples:
        raise HistogramError(f"{int(counts.sum())} conversions counted, {samples} expected")
    return float(np.dot(np.arange(CODES), counts) / samples)


def histogram(codes):
    """1024 counts of a list of codes."""
    values = np.asarray(codes)
    if values.ndim != 1 or np.any(values < 0) or np.any(values >= CODES) or np.any(np.mod(values, 1) != 0):
        raise HistogramError("codes must be whole numbers from 0 to 1023")
    return np.bincount(values.astype(int), minlength=CODES)


def keeps_bit(mean):
    """Trial decision: the code still reads low, so the trial bit stays set."""
    return mean <= TARGET


def search(measure, samples=SAMPLES):
    """Trim code whose mean zero-input code lies nearest 512.5.

    measure(trim) returns the histogram of that trim code. The search tries each bit from the MSB and ends on
    the nearer of the last two codes. Returns (trim, {trim: mean code}) with every mean it measured."""
    means = {}

    def mean(trim):
        if trim not in means:
            means[trim] = mean_code(measure(trim), samples)
        return means[trim]

    trim = 0
    for bit in reversed(range(BITS)):
        trial = trim | (1 << bit)
        if keeps_bit(mean(trial)):
            trim = trial
    neighbour = trim + 1 if trim < (1 << BITS) - 1 else trim - 1
    if abs(mean(neighbour) - TARGET) < abs(mean(trim) - TARGET):
        trim = neighbour
    return trim, means
