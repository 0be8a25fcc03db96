# ----------------------------------------------------------------------------
# test_model.py  conversion model, its parameters and the tone analysis
# ----------------------------------------------------------------------------
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from arolla.transfer import dc_levels_v, ideal_code
from model import converter, spectrum

LSB = converter.LSB


def levels_lsb():
    return [level / LSB for level in dc_levels_v()]


@pytest.mark.parametrize("alpha", [1.0, 0.966, 0.935])
def test_ideal_converter_on_the_16_levels(alpha):
    codes = converter.convert(dc_levels_v(), converter.ideal(alpha))
    assert list(codes) == [ideal_code(x, alpha) for x in levels_lsb()]


def test_ideal_converter_between_thresholds():
    x = np.arange(-530, 530) + 0.37
    codes = converter.convert(x * LSB, converter.ideal(1.0))
    assert list(codes) == [min(max(math.ceil(value) + 512, 0), 1023) for value in x]


def test_first_weight_error_moves_the_codes_of_positive_inputs():
    # 5 LSB too much on the P side of the 210-unit step: inputs with D(0) = 1 read 5 low, the
    # redundancy of 93 absorbs the rest; negative inputs never switch that side
    nominal = converter.ideal(1.0)
    heavy = replace(nominal, step_p=(nominal.step_p[0] + 5 * LSB,) + nominal.step_p[1:])
    x = np.array([-300.4, -40.6, -0.3, 0.4, 12.3, 250.7])
    codes = converter.convert(x * LSB, heavy)
    expected = [math.ceil(value - 5 if value > 0 else value) + 512 for value in x]
    assert list(codes) == expected


def test_weight_error_where_redundancy_is_zero_loses_codes():
    nominal = converter.ideal(1.0)
    heavy = replace(nominal, step_p=nominal.step_p[:4] + (nominal.step_p[4] * 1.5,) + nominal.step_p[5:])
    x = np.arange(-511, 511) + 0.5
    codes = converter.convert(x * LSB, heavy)
    assert len(set(codes)) < 1000


@pytest.mark.parametrize("offset_lsb, code", [(2.5, 510), (-2.5, 515), (0.7, 512), (-0.7, 513)])
def test_offset_shifts_the_zero_input_code(offset_lsb, code):
    device = replace(converter.ideal(0.966), offset_high=offset_lsb * LSB, offset_low=offset_lsb * LSB)
    assert converter.convert([0.0], device)[0] == code


def test_trim_raises_the_code():
    device = replace(converter.ideal(1.0), trim_step=0.5 * LSB)
    # code 40 lowers the trip point by 4 LSB
    assert converter.convert([0.1 * LSB], device, trim=40)[0] == 513 + 4
    assert converter.convert([0.1 * LSB], device, trim=24)[0] == 513 - 4


def test_offset_follows_the_common_mode():
    device = replace(converter.ideal(0.966), offset_high=2e-3, offset_low=-1e-3)
    assert device.offset(0.6) == pytest.approx(2e-3)
    assert device.offset(device.common_mode_low) == pytest.approx(-1e-3)
    assert device.offset(0.5 * (0.6 + device.common_mode_low)) == pytest.approx(0.5e-3)


def test_noise_off_is_repeatable_and_noise_on_spreads():
    device = replace(converter.ideal(0.966), noise_high=0.5 * LSB, noise_low=0.5 * LSB, ktc=0.05 * LSB)
    zero = np.zeros(512)
    assert len(set(converter.convert(zero, device))) == 1
    spread = converter.convert(zero, device, rng=np.random.default_rng(3))
    assert 0.3 < np.std(spread) < 0.9


def test_tracking_keeps_part_of_the_previous_sample():
    device = replace(converter.ideal(1.0), tracking=0.01)
    held = converter.sampled([1.0, -1.0], device, previous=0.0)
    assert held[0] == pytest.approx(0.99)
    assert held[1] == pytest.approx(-1.0 + 0.01 * (0.99 + 1.0))


def test_ktc_known_answer():
    assert converter.ktc_rms(1e-12, 27.0) == pytest.approx(91.0e-6, rel=0.01)
    with pytest.raises(converter.ParameterError):
        converter.ktc_rms(0.0, 27.0)


def test_code_is_formed_as_the_logic_forms_it():
    taken = np.zeros((3, 11), dtype=bool)
    taken[1, :] = True
    taken[2, [0, 3, 10]] = True
    assert list(converter.code(taken)) == [0, 1023, 420 + 80 + 1]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def good():
    return asdict(converter.ideal(0.96))


def test_parameters_round_trip():
    assert converter.Parameters.from_dict(good()) == converter.ideal(0.96)


@pytest.mark.parametrize("garble", [
    lambda values: values.pop("ktc"),
    lambda values: values.update(step_p=values["step_p"][:9]),
    lambda values: values.update(step_n="0.1 0.2"),
    lambda values: values.update(offset_low=float("nan")),
    lambda values: values.update(noise_high="0.1"),
    lambda values: values.update(alpha=1.4),
    lambda values: values.update(noise_low=-1e-4),
    lambda values: values.update(common_mode_low=0.7),
    lambda values: values.update(extra=1.0),
    lambda values: values.update(tracking=True),
])
def test_garbled_or_missing_parameter_refused(garble):
    values = good()
    garble(values)
    with pytest.raises(converter.ParameterError):
        converter.Parameters.from_dict(values)


# ----------------------------------------------------------------------------
# Tone analysis
# ----------------------------------------------------------------------------
def test_coherent_bin_near_the_tone():
    cycles = spectrum.coherent_bin(4096, 2e6, 0.98e6)
    assert cycles % 2 == 1
    assert abs(cycles * 2e6 / 4096 - 0.98e6) < 2 * 2e6 / 4096


def test_tone_of_known_sndr():
    samples, cycles, amplitude = 4096, 2007, 400.0
    for sndr in (50.0, 62.0):
        sigma = amplitude / math.sqrt(2) / 10 ** (sndr / 20)
        record = spectrum.tone(samples, cycles, amplitude) + np.random.default_rng(11).normal(0, sigma, samples)
        assert spectrum.analyse(record, cycles)["sndr_db"] == pytest.approx(sndr, abs=0.2)


def test_ideal_quantiser_sndr_and_harmonic():
    samples, cycles = 4096, 2007
    codes = np.ceil(spectrum.tone(samples, cycles, 511 * 10 ** (-1 / 20))) + 512
    found = spectrum.analyse(codes, cycles)
    assert found["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.5)
    # a third harmonic of 3% lies 30.5 dB down
    distorted = spectrum.tone(samples, cycles, 400) + spectrum.tone(samples, 3 * cycles % samples, 12)
    assert spectrum.analyse(distorted, cycles)["sfdr_db"] == pytest.approx(30.5, abs=0.1)


@pytest.mark.parametrize("record, cycles", [
    (np.zeros(4096), 5),
    (np.r_[np.ones(4095), np.nan], 5),
    (np.ones(15), 3),
    (spectrum.tone(4096, 9, 1.0), 5000),
])
def test_bad_record_refused(record, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, cycles)


# ----------------------------------------------------------------------------
# Production trim in the model bench
# ----------------------------------------------------------------------------
def model_bench():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("offset_mv, end", [(-20.0, 0), (20.0, 63), (-3.0, None), (3.0, None)])
def test_model_bench_trims_or_counts_a_refused_part(offset_mv, end):
    # 0.45 mV a trim step: +-14.4 mV of range, so 20 mV of either sign lies beyond it
    part = replace(converter.ideal(0.96), trim_step=0.45e-3, offset_high=offset_mv * 1e-3,
                   offset_low=offset_mv * 1e-3, noise_high=0.1 * LSB, noise_low=0.1 * LSB)
    code, residual, refused = model_bench().trimmed(part, np.random.default_rng(3))
    if end is None:
        assert not refused and abs(residual) < 0.5e-3
        assert (code < 32) == (offset_mv < 0)
    else:
        assert refused and code == end
        assert abs(residual) > 5e-3
