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


class StuckError(HistogramError):
    """The converter's zero-input code does not follow the trim pins."""


class UntrimmableError(HistogramError):
    """The trim's range does not reach the target: the offset lies beyond it.

    end is the trim code at the end of the range that the part reads from, 0 or 63."""

    def __init__(self, message, end):
        super().__init__(message)
        self.end = end


def whole_numbers(values, what):
    """Refuses values that are not finite whole numbers, naming them as what."""
    if not (np.issubdtype(values.dtype, np.integer) or np.issubdtype(values.dtype, np.floating)):
        raise HistogramError(f"{what}s of type {values.dtype} are not numbers")
    if not np.all(np.isfinite(values)):
        raise HistogramError(f"a {what} is not a finite number")
    if not np.all(np.mod(values, 1) == 0):
        raise HistogramError(f"a {what} is not a whole number")


def mean_code(histogram, samples=SAMPLES):
    """Mean code of a histogram given as 1024 counts. Refuses anything else."""
    counts = np.asarray(histogram)
    if counts.shape != (CODES,):
        raise HistogramError(f"a histogram has {CODES} bins, this one has shape {counts.shape}")
    whole_numbers(counts, "count")
    if np.any(counts < 0):
        raise HistogramError("a count is negative")
    if counts.sum() != samples:
        raise HistogramError(f"{int(counts.sum())} conversions counted, {samples} expected")
    return float(np.dot(np.arange(CODES), counts) / samples)


def histogram(codes):
    """1024 counts of a list of codes."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise HistogramError("codes must be a non-empty list")
    whole_numbers(values, "code")
    if np.any(values < 0) or np.any(values >= CODES):
        raise HistogramError(f"a code lies outside 0 to {CODES - 1}")
    return np.bincount(values.astype(int), minlength=CODES)


def keeps_bit(code_error):
    """Trial decision of the search, shared by every trim search of the project.

    code_error is how far the zero-input code lies above its target, in any unit. A code that
    reads low keeps the trial bit set, because a higher trim code raises dout."""
    return code_error <= 0


def stuck(means):
    """Reason why the means of a search show a converter that ignores its trim, or None.

    Judged across the search and never on one histogram: a noiseless converter gives one
    bin a histogram, which is normal."""
    if 0 in means and (1 << BITS) - 1 in means and means[0] == means[(1 << BITS) - 1]:
        return f"the mean code is {means[0]:g} at trim 0 and at trim {(1 << BITS) - 1}"
    for trim, mean in sorted(means.items()):
        if mean in (0, CODES - 1):
            return f"the mean code is {mean:g} at trim {trim}"
    return None


def out_of_range(means):
    """Reason why the trim's ends, as means at trims 0 and 63, do not bracket the target, or None.

    A part whose mean code is above the target at trim 0, or below it at trim 63, would end at
    that code with its offset only partly trimmed, and the trim is weaker at other supplies and
    temperatures, so it is refused however close it ends."""
    top = (1 << BITS) - 1
    if means[0] > TARGET:
        return f"the mean code at trim 0 is {means[0]:g}, above {TARGET:g}"
    if means[top] < TARGET:
        return f"the mean code at trim {top} is {means[top]:g}, below {TARGET:g}"
    return None


def search(measure, samples=SAMPLES):
    """Trim code whose mean zero-input code lies nearest 512.5.

    measure(trim) returns the histogram of that trim code. Trims 0 and 63 are measured first, to
    refuse a converter whose code does not follow its trim or whose offset lies beyond the trim's
    range. The search then tries each bit from the MSB and ends on the nearer of the last two
    codes. Returns (trim, {trim: mean code}) with every mean it measured."""
    means = {}

    def mean(trim):
        if trim not in means:
            means[trim] = mean_code(measure(trim), samples)
        return means[trim]

    def refuse_stuck():
        reason = stuck(means)
        if reason:
            raise StuckError(f"the converter does not follow its trim: {reason}")

    mean(0)
    mean((1 << BITS) - 1)
    refuse_stuck()
    reason = out_of_range(means)
    if reason:
        end = 0 if means[0] > TARGET else (1 << BITS) - 1
        raise UntrimmableError(f"the offset lies beyond the trim's range: {reason}", end)
    trim = 0
    for bit in reversed(range(BITS)):
        trial = trim | (1 << bit)
        if keeps_bit(mean(trial) - TARGET):
            trim = trial
    neighbour = trim + 1 if trim < (1 << BITS) - 1 else trim - 1
    if abs(mean(neighbour) - TARGET) < abs(mean(trim) - TARGET):
        trim = neighbour
    refuse_stuck()
    return trim, means
