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


# ----------------------------------------------------------------------------
# Cases a tester meets
# ----------------------------------------------------------------------------
def one_bin(code):
    counts = np.zeros(1024, dtype=int)
    counts[code] = trim.SAMPLES
    return counts


@pytest.mark.parametrize("garble, words", [
    (lambda counts: np.where(np.arange(1024) == 600, 1, counts), "257 conversions"),
    (lambda counts: np.where(np.arange(1024) == 3, -1, counts) + np.where(np.arange(1024) == 4, 1, 0), "negative"),
    (lambda counts: counts - np.where(np.arange(1024) == 512, 0.5, 0) + np.where(np.arange(1024) == 513, 0.5, 0),
     "whole"),
    (lambda counts: np.where(np.arange(1024) == 9, np.nan, counts), "finite"),
    (lambda counts: counts.astype(str), "not numbers"),
])
def test_tester_histograms_refused_with_a_reason(garble, words):
    with pytest.raises(trim.HistogramError, match=words):
        trim.mean_code(garble(one_bin(512)))


@pytest.mark.parametrize("codes", [[512, 1024], [512, -1], [512.5], [float("nan")], [], ["512"]])
def test_codes_past_the_range_or_garbled_refused(codes):
    with pytest.raises(trim.HistogramError):
        trim.histogram(codes)


def test_one_bin_histogram_of_a_noiseless_search_passes():
    # one conversion a step, as dc_levels searches: every histogram has one bin
    found, means = trim.search(converter(1.3), samples=trim.SAMPLES)
    assert found == trim.search(lambda code: trim.histogram([converter(1.3)(code).argmax()]), samples=1)[0]
    assert abs(means[found] - trim.TARGET) <= 0.5


def test_stuck_converter_refused_across_the_search():
    with pytest.raises(trim.StuckError, match="trim 0 and at trim 63"):
        trim.search(lambda code: one_bin(700))
    with pytest.raises(trim.StuckError, match="1023"):
        trim.search(lambda code: one_bin(1023 if code < 20 else 512 - code // 8))
    with pytest.raises(trim.StuckError, match="mean code is 0"):
        trim.search(lambda code: one_bin(0 if code > 60 else 530 - code // 2))


def test_stuck_is_never_judged_on_one_histogram():
    assert trim.stuck({32: 512.0}) is None
    assert trim.stuck({0: 520.0, 63: 505.0, 32: 512.0}) is None
    assert trim.stuck({0: 512.0, 63: 512.0}) is not None


def test_decision_shared_with_the_offset_bench():
    # a zero input that reads low keeps the bit, in both searches
    assert trim.keeps_bit(-0.5) and not trim.keeps_bit(0.5)
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).parent.parent / "benches/offset.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    lsb = 2.4 / 1024
    for offset_lsb in (-2.6, 1.7):
        # trip point in volts: a positive one makes the code read low
        found, _ = trim.search(converter(-offset_lsb))
        low, high = bench.trim_search(lambda code: (offset_lsb - STEP_LSB * (code - trim.CENTRE)) * lsb)
        assert abs(found - low) <= 2


# ----------------------------------------------------------------------------
# Parts beyond the trim's range
# ----------------------------------------------------------------------------
# With STEP_LSB a code, trim 0 shifts the code by -6.08 LSB and trim 63 by +5.89 LSB.
RANGE_LOW_LSB = -STEP_LSB * trim.CENTRE
RANGE_HIGH_LSB = STEP_LSB * (63 - trim.CENTRE)


@pytest.mark.parametrize("offset_lsb, words", [
    (-RANGE_LOW_LSB + 0.5, "trim 0 is 51[23].*above"),     # reads high even at trim 0
    (-RANGE_HIGH_LSB - 0.5, "trim 63 is 51[12].*below"),   # reads low even at trim 63
])
def test_part_half_a_code_beyond_the_range_refused(offset_lsb, words):
    with pytest.raises(trim.UntrimmableError, match=words) as refused:
        trim.search(converter(offset_lsb, noise_lsb=0.2))
    assert refused.value.end == (0 if offset_lsb > 0 else 63)


@pytest.mark.parametrize("offset_lsb", [-RANGE_LOW_LSB - 0.5, -RANGE_HIGH_LSB + 0.5])
def test_part_half_a_code_inside_the_range_trimmed(offset_lsb):
    # half a code is 2.6 trim steps in from the end
    found, means = trim.search(converter(offset_lsb, noise_lsb=0.2))
    assert abs(found - (trim.CENTRE - offset_lsb / STEP_LSB)) <= 1.5
    assert abs(means[found] - trim.TARGET) < 0.2


def test_out_of_range_reads_both_ends():
    assert trim.out_of_range({0: 512.5, 63: 512.5}) is None
    assert trim.out_of_range({0: 500.0, 63: 525.0}) is None
    assert "trim 0" in trim.out_of_range({0: 512.6, 63: 525.0})
    assert "trim 63" in trim.out_of_range({0: 500.0, 63: 512.4})
    with pytest.raises(KeyError):
        trim.out_of_range({0: 500.0})
