# ----------------------------------------------------------------------------
# converter.py  behavioural model of one arolla-sar conversion
# ----------------------------------------------------------------------------
"""Conversion model in volts of top-plate difference.

    sample     = vin + r (previous sample - vin) + n_ktc,       n_ktc ~ N(0, sqrt(2 kT / C_top))
    D(k)       = residue(k) > offset(cm(k)) + n_cmp(k),        n_cmp ~ N(0, sigma(cm(k)))
    residue    = residue - step_p(k)  if D(k)  else  residue + step_n(k)     (k = 0..9)
    cm         = cm - drop_p(k)       if D(k)  else  cm - drop_n(k)
    dout       = clip(sum D(i) W(i), 0, 1023),  W = 2 J(i+1) for i < 10, W(10) = 1

offset(cm) and sigma(cm) are straight lines through their values at the two measured common
modes. The trim pins move the offset by trim_step a code, downwards as the code rises.
"""

from dataclasses import dataclass, fields

import numpy as np

from arolla.transfer import UNITS, WEIGHTS

STEPS = len(UNITS)
COMPARISONS = STEPS + 1
CODES = 1024
VREF = 1.2
LSB = 2 * VREF / CODES                  # nominal, differential
COMMON_MODE = 0.6
TRIM_CENTRE = 32
TRIM_CODES = 64
BOLTZMANN = 1.380649e-23


class ParameterError(ValueError):
    """A model parameter is missing, garbled or out of its physical range."""


@dataclass(frozen=True)
class Parameters:
    step_p: tuple            # fall of the difference when D = 1, volts, bit of J(1) first
    step_n: tuple            # rise of the difference when D = 0
    drop_p: tuple            # fall of the common mode when D = 1
    drop_n: tuple            # fall of the common mode when D = 0
    alpha: float             # array's share of the top-plate capacitance
    common_mode_high: float  # where offset_high and noise_high were taken
    common_mode_low: float
    offset_high: float       # comparator trip point, volts, at trim_reference
    offset_low: float
    noise_high: float        # comparator input-referred rms noise, volts
    noise_low: float
    ktc: float               # sampled rms noise of the difference, volts
    tracking: float          # part of the previous sample left at the end of tracking
    trim_step: float         # trip-point fall per trim code, volts
    trim_reference: int = TRIM_CENTRE

    def __post_init__(self):
        for name in ("step_p", "step_n", "drop_p", "drop_n"):
            values = getattr(self, name)
            if len(values) != STEPS:
                raise ParameterError(f"{name} has {len(values)} values, {STEPS} expected")
            for value in values:
                _number(name, value)
        for field in fields(self):
            if field.name.startswith(("step", "drop")):
                continue
            _number(field.name, getattr(self, field.name))
        if not 0.5 < self.alpha <= 1:
            raise ParameterError(f"alpha {self.alpha} lies outside 0.5 to 1")
        if not self.common_mode_low < self.common_mode_high:
            raise ParameterError("the low common mode must lie below the high one")
        for name in ("noise_high", "noise_low", "ktc", "trim_step"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} is negative")
        if not -0.01 < self.tracking < 0.5:
            raise ParameterError(f"tracking {self.tracking} lies outside -0.01 to 0.5")
        if not 0 <= self.trim_reference < TRIM_CODES:
            raise ParameterError(f"trim reference {self.trim_reference} outside 0 to {TRIM_CODES - 1}")

    @classmethod
    def from_dict(cls, values):
        """From a dict such as a bench writes; every field but trim_reference is required."""
        names = {field.name for field in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ParameterError(f"unknown parameters {sorted(unknown)}")
        missing = names - set(values) - {"trim_reference"}
        if missing:
            raise ParameterError(f"missing parameters {sorted(missing)}")
        values = dict(values)
        for name in ("step_p", "step_n", "drop_p", "drop_n"):
            if isinstance(values[name], (str, bytes)) or not hasattr(values[name], "__len__"):
                raise ParameterError(f"{name} must be a list of {STEPS} numbers")
            values[name] = tuple(values[name])
        return cls(**values)

    def offset(self, common_mode, trim=TRIM_CENTRE):
        """Trip point at a common mode and trim code."""
        return (_line(common_mode, self.common_mode_low, self.offset_low, self.common_mode_high, self.offset_high)
                - (trim - self.trim_reference) * self.trim_step)

    def noise(self, common_mode):
        sigma = _line(common_mode, self.common_mode_low, self.noise_low, self.common_mode_high, self.noise_high)
        return np.maximum(sigma, 0.0)

    def full_scale(self):
        """Peak differential input that the array can cancel, VREF alpha."""
        return VREF * self.alpha


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParameterError(f"{name} = {value!r} is not a number")
    if not np.isfinite(value):
        raise ParameterError(f"{name} is {value}")


def _line(x, x0, y0, x1, y1):
    return y0 + (y1 - y0) * (np.asarray(x) - x0) / (x1 - x0)


def ideal(alpha=1.0, common_mode_low=None):
    """A converter whose only error is its top-plate share alpha."""
    steps = tuple(units * alpha * VREF / 512 for units in UNITS)
    drops = tuple(step / 2 for step in steps)
    low = COMMON_MODE * (1 - alpha) if common_mode_low is None else common_mode_low
    return Parameters(step_p=steps, step_n=steps, drop_p=drops, drop_n=drops, alpha=alpha,
                      common_mode_high=COMMON_MODE, common_mode_low=min(low, COMMON_MODE - 0.01),
                      offset_high=0.0, offset_low=0.0, noise_high=0.0, noise_low=0.0, ktc=0.0,
                      tracking=0.0, trim_step=0.0)


def ktc_rms(capacitance, temperature):
    """Sampled rms noise of the difference of two plates of one capacitance each."""
    if not capacitance > 0:
        raise ParameterError(f"top-plate capacitance {capacitance} is not positive")
    return float(np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance))


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
def sampled(vin, parameters, previous=0.0):
    """Held differences after tracking, each sample keeping a part of the one before."""
    vin = np.asarray(vin, dtype=float)
    held = np.empty_like(vin)
    last = previous
    keep = parameters.tracking
    for index, value in enumerate(vin):
        last = value + keep * (last - value)
        held[index] = last
    return held


def decisions(vin, parameters, trim=TRIM_CENTRE, rng=None, previous=0.0):
    """Decisions D(0)..D(10) of each input, shape (samples, 11). rng None turns noise off."""
    residue = sampled(vin, parameters, previous)
    if rng is not None and parameters.ktc > 0:
        residue = residue + rng.normal(0.0, parameters.ktc, residue.shape)
    common_mode = np.full(residue.shape, COMMON_MODE)
    taken = np.zeros(residue.shape + (COMPARISONS,), dtype=bool)
    for k in range(COMPARISONS):
        trip = parameters.offset(common_mode, trim)
        if rng is not None:
            trip = trip + parameters.noise(common_mode) * rng.standard_normal(residue.shape)
        decision = residue > trip
        taken[:, k] = decision
        if k < STEPS:
            residue = np.where(decision, residue - parameters.step_p[k], residue + parameters.step_n[k])
            common_mode = common_mode - np.where(decision, parameters.drop_p[k], parameters.drop_n[k])
    return taken


def code(taken):
    """dout as the logic forms it."""
    taken = np.asarray(taken, dtype=int)
    if taken.shape[-1] != COMPARISONS:
        raise ValueError(f"{taken.shape[-1]} decisions a conversion, {COMPARISONS} expected")
    return np.clip(taken @ np.array(WEIGHTS), 0, CODES - 1)


def convert(vin, parameters, trim=TRIM_CENTRE, rng=None, previous=0.0):
    """Codes of a sequence of differential inputs, in volts."""
    return code(decisions(np.atleast_1d(vin), parameters, trim, rng, previous))
