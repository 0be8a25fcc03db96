# ----------------------------------------------------------------------------
# waveform.py  codes and settling read from ngspice wrdata files
# ----------------------------------------------------------------------------
"""Reading of the convert bench's waveforms."""

from pathlib import Path

import numpy as np

from .transfer import LSB_V, MeasurementError


def read_wrdata(path, names):
    """(time, {name: value}) from an ngspice wrdata file written with wr_singlescale, vectors in this order."""
    try:
        lines = Path(path).read_text().split("\n")
        words = [line.split() for line in lines if line.strip()]
        if not words or any(len(row) != len(names) + 1 for row in words):
            raise ValueError(f"every line must hold time and {len(names)} values")
        table = np.array(words, dtype=float)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if len(table) < 2 or not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise MeasurementError(f"{path} holds too few, non-finite or unordered samples")
    return table[:, 0], {name: table[:, i + 1] for i, name in enumerate(names)}


def average(time, value, start, stop):
    """Mean of value over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def sample(time, value, when):
    return np.interp(when, time, value)


def codes_at_valid(time, valid, bits, vdd, delay):
    """The code on bits (MSB first) at each valid pulse, read delay after its rising edge."""
    codes = []
    for edge in crossings(time, valid, 0.5 * vdd):
        word = [int(sample(time, bit, edge + delay) > 0.5 * vdd) for bit in bits]
        codes.append(int("".join(map(str, word)), 2))
    return codes


def settling_lsb(time, top_p, top_n, clock_rises, compare_falls, after, before=0.3e-9):
    """Worst change of the top-plate difference between a time after each clock rise and just before the
    comparison that follows it, in LSB. It is the settling error left at that time."""
    difference = top_p - top_n
    worst = 0.0
    for fall in compare_falls:
        earlier = clock_rises[clock_rises < fall]
        if not len(earlier):
            continue
        start = earlier[-1] + after
        if start >= fall - before:
            raise MeasurementError("the settling time lies beyond the comparison")
        change = sample(time, difference, fall - before) - sample(time, difference, start)
        worst = max(worst, abs(change) / LSB_V)
    return worst
