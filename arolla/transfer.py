# ----------------------------------------------------------------------------
# transfer.py  search weights, ideal transfer and endpoint error
# ----------------------------------------------------------------------------
"""Weights of the generalized non-binary search and the converter's ideal transfer."""

import math

import numpy as np

# unit weights J(1)..J(10), bus index 9..0
UNITS = (210, 147, 76, 40, 20, 8, 6, 3, 1, 1)
# code weights W(i) = 2 J(i+1), W(10) = 1
WEIGHTS = tuple(2 * units for units in UNITS) + (1,)
FULL_SCALE_V = 1.2                  # differential, each way
LSB_V = 2 * FULL_SCALE_V / 1024     # 2.34 mV
CODE_MAX = 1023

# endpoint gain allowed to the correction: alpha from 0.9 to 1
GAIN_RANGE = (1.0, 1.0 / 0.9)


class MeasurementError(ValueError):
    """The data can't give the figure."""


def redundancy(units=UNITS):
    """E(i) = sum of J(j) for j > i, minus J(i), plus 1."""
    return tuple(sum(units[i + 1:]) - units[i] + 1 for i in range(len(units)))


def code(decisions):
    """dout = clip(sum D(i) W(i), 0, 1023)."""
    if len(decisions) != len(WEIGHTS) or any(bit not in (0, 1) for bit in decisions):
        raise MeasurementError(f"{len(WEIGHTS)} decisions of 0 or 1 are needed, got {decisions!r}")
    return min(sum(bit * weight for bit, weight in zip(decisions, WEIGHTS)), CODE_MAX)


def ideal_code(x_lsb, alpha=1.0):
    """Ideal transfer: ceil(x / alpha) + 512, x in nominal LSB, clipped to ten bits."""
    return min(max(math.ceil(x_lsb / alpha) + 512, 0), CODE_MAX)


def dc_levels_v():
    """The 16 differential DC levels, -0.9 FS + k 1.8 FS / 15."""
    return [-0.9 * FULL_SCALE_V + k * 1.8 * FULL_SCALE_V / 15 for k in range(16)]


def endpoint_errors(levels_v, codes):
    """Code error at each level against a line through the end codes.

    The line's gain is held within GAIN_RANGE, which only an alpha from 0.9 to 1 gives, so a reversed,
    stuck or halved transfer shows as error instead of being corrected away.
    """
    levels = np.asarray(levels_v, dtype=float) / LSB_V
    measured = np.asarray(codes, dtype=float)
    if levels.ndim != 1 or levels.shape != measured.shape or len(levels) < 3:
        raise MeasurementError("levels and codes must be two equal lists of three or more")
    if not np.all(np.isfinite(measured)) or np.any(measured < 0) or np.any(measured > CODE_MAX):
        raise MeasurementError(f"codes must lie in 0..{CODE_MAX}: {codes!r}")
    if not np.all(np.diff(levels) > 0):
        raise MeasurementError("levels must rise")
    gain = (measured[-1] - measured[0]) / (levels[-1] - levels[0])
    gain = min(max(gain, GAIN_RANGE[0]), GAIN_RANGE[1])
    offset = 0.5 * (measured[0] + measured[-1]) - gain * 0.5 * (levels[0] + levels[-1])
    return measured - (gain * levels + offset)


def max_error_lsb(levels_v, codes):
    return float(np.max(np.abs(endpoint_errors(levels_v, codes))))
