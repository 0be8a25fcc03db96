# ----------------------------------------------------------------------------
# test_trim.py  production trim search
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import trim

STEP_LSB = 0.19         # 0.45 mV a trim step, in 2.34 mV LSB


def converter(offset_lsb, noise_lsb=0.0, seed=5):
    """Zero-input codes of a converter with this offset; a higher trim raises the code."""
    generator = np.random.default_rng(seed)

    def measure(code):
        shift = offset_lsb + STEP_LSB * (code - trim.CENTRE)
        samples = shift + noise_lsb * generator.standard_normal(trim.SAMPLES)
        return trim.histogram([min(max(math.ceil(value) + 512, 0), 1023) for value in samples])

    return measure


@pytest.mark.parametrize("offset_lsb", [-2.5, -0.8, 0.9, 2.6])
def test_search_recovers_an_offset_of_either_sign(offset_lsb):
    found, means = trim.search(converter(offset_lsb, noise_lsb=0.3))
    expected = trim.CENTRE - offset_lsb / STEP_LSB
    assert abs(found - expected) <= 2.5
    assert abs(means[found] - trim.TARGET) < 0.3


def test_search_direction():
    # a converter that reads high needs a lower trim code
    assert trim.search(converter(2.0, 0.3))[0] < trim.CENTRE < trim.search(converter(-2.0, 0.3))[0]


def test_search_ends_on_the_nearer_code():
    means = {code: 500 + code * 0.4 for code in range(64)}
    found, _ = trim.search(lambda code: trim.histogram([round(means[code])] * trim.SAMPLES))
    assert abs(means[found] - trim.TARGET) <= 0.6


def test_mean_code_known_answer():
    counts = np.zeros(1024, dtype=int)
    counts[512] = 128
    counts[514] = 128
    assert trim.mean_code(counts) == 513.0


@pytest.mark.parametrize("garble", [
    lambda counts: counts[:1000],
    lambda counts: np.where(np.arange(1024) == 3, -1, counts),
    lambda counts: counts * 2,
    lambda counts: counts + 0.5,
    lambda counts: counts.reshape(32, 32),
])
def test_garbled_histogram_fails(garble):
    counts = np.zeros(1024, dtype=int)
    counts[512] = trim.SAMPLES
    with pytest.raises(trim.HistogramError):
        trim.mean_code(garble(counts))


def test_garbled_codes_fail():
    with pytest.raises(trim.HistogramError):
        trim.histogram([512, 1024])
