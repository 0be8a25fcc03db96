# ----------------------------------------------------------------------------
# spectrum.py  coherent tone and its SNDR, SFDR and ENOB
# ----------------------------------------------------------------------------
import math

import numpy as np


class SpectrumError(ValueError):
    """The record can't be analysed as a coherent tone."""


def coherent_bin(samples, rate, frequency):
    """Odd bin nearest frequency that shares no factor with samples."""
    target = frequency * samples / rate
    candidates = sorted(range(1, samples // 2), key=lambda cycles: abs(cycles - target))
    for cycles in candidates:
        if cycles % 2 and math.gcd(cycles, samples) == 1:
            return cycles
    raise SpectrumError(f"no coherent bin near {frequency} Hz in {samples} samples")


def tone(samples, cycles, amplitude, phase=0.0):
    """Whole cycles of a sine over the record."""
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)


def power_spectrum(codes):
    """One-sided power of each bin 0..N/2 of a record, without a window."""
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 16 or values.size % 2:
        raise SpectrumError(f"a record of {values.size} samples; an even count of 16 or more is needed")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spectrum[1:-1] *= 2
    return spectrum / values.size ** 2


def analyse(codes, cycles):
    """SNDR, SFDR (dB) and ENOB of a coherent tone that sits in bin cycles."""
    spectrum = power_spectrum(codes)
    if not 0 < cycles < spectrum.size - 1:
        raise SpectrumError(f"bin {cycles} lies outside the record's spectrum")
    signal = spectrum[cycles]
    rest = np.delete(spectrum[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise SpectrumError("no tone or no noise in the record")
    sndr = 10 * np.log10(signal / rest.sum())
    sfdr = 10 * np.log10(signal / rest.max())
    return {"sndr_db": float(sndr), "sfdr_db": float(sfdr), "enob": float((sndr - 1.76) / 6.02)}
