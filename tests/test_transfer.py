# ----------------------------------------------------------------------------
# test_transfer.py  search weights, ideal transfer, endpoint error
# ----------------------------------------------------------------------------
import math

import pytest

from arolla.transfer import (LSB_V, UNITS, WEIGHTS, MeasurementError, code, dc_levels_v, endpoint_errors,
                             ideal_code, max_error_lsb, redundancy)


def test_redundancy():
    assert redundancy() == (93, 9, 4, 0, 0, 4, 0, 0, 1, 0)


def test_weights():
    assert sum(UNITS) == 512
    assert WEIGHTS == (420, 294, 152, 80, 40, 16, 12, 6, 2, 2, 1)
    assert code([1] * 11) == 1023
    assert code([0] * 11) == 0
    assert code([1] + [0] * 10) == 420


def test_code_refuses_garbled_decisions():
    with pytest.raises(MeasurementError):
        code([1, 0, 2] + [0] * 8)
    with pytest.raises(MeasurementError):
        code([1] * 10)


def search(x_lsb, wrong_step=None):
    """The generalized non-binary search on an ideal array, with the decision at wrong_step inverted.
    Returns the code and the residue that each comparison saw."""
    residue, decisions, seen = x_lsb, [], []
    for step in range(11):
        seen.append(residue)
        bit = int(residue > 0)
        if step == wrong_step:
            bit = 1 - bit
        decisions.append(bit)
        if step < 10:
            residue += -UNITS[step] if bit else UNITS[step]
    return code(decisions), seen


@pytest.mark.parametrize("x", [-511.3, -300.0, -0.4, 0.2, 0.7, 123.6, 300.0, 511.9])
def test_search_gives_ideal_code(x):
    assert search(x)[0] == ideal_code(x)


def test_plus_300_lsb_reads_812():
    assert search(300.0)[0] == 812


@pytest.mark.parametrize("step", range(10))
def test_a_wrong_decision_is_absorbed_within_e(step):
    margin = redundancy()[step]
    inside = outside = 0
    for tenth in range(-5110, 5110, 7):
        x = tenth / 10
        residue = abs(search(x)[1][step])
        if residue < margin - 0.5:
            assert search(x, wrong_step=step)[0] == ideal_code(x)
            inside += 1
        elif residue > margin + 1.5:
            assert search(x, wrong_step=step)[0] != ideal_code(x)
            outside += 1
    assert outside > 0 and (inside > 0 or margin == 0)


def test_ideal_code_transition_at_zero():
    assert ideal_code(-0.01) == 512
    assert ideal_code(0.01) == 513
    assert ideal_code(-2000) == 0 and ideal_code(2000) == 1023


def test_endpoint_error_of_an_ideal_converter():
    levels = dc_levels_v()
    for alpha in (0.93, 0.97, 1.0):
        codes = [ideal_code(v / LSB_V, alpha) for v in levels]
        assert max_error_lsb(levels, codes) <= 1.0


def test_endpoint_error_known_answer():
    levels = dc_levels_v()
    codes = [round(v / LSB_V) + 512 for v in levels]
    codes[7] += 3
    assert max_error_lsb(levels, codes) == pytest.approx(3.0, abs=0.6)
    codes[7] -= 6
    assert max_error_lsb(levels, codes) == pytest.approx(3.0, abs=0.6)


def test_endpoint_error_takes_the_worst_in_both_orders():
    levels = dc_levels_v()
    base = [round(v / LSB_V) + 512 for v in levels]
    first = list(base)
    first[3] += 4
    first[10] -= 2
    second = list(base)
    second[3] -= 2
    second[10] += 4
    assert max_error_lsb(levels, first) == pytest.approx(max_error_lsb(levels, second), abs=0.6)
    assert max_error_lsb(levels, first) > 3.4


def test_reversed_transfer_is_not_corrected_away():
    levels = dc_levels_v()
    codes = [ideal_code(v / LSB_V) for v in levels]
    assert max_error_lsb(levels, codes[::-1]) > 100


def test_halved_gain_is_not_corrected_away():
    levels = dc_levels_v()
    codes = [ideal_code(0.5 * v / LSB_V) for v in levels]
    assert max_error_lsb(levels, codes) > 50


@pytest.mark.parametrize("codes", [[], [512] * 15, [512] * 15 + [2000], [512] * 15 + [math.nan], [512] * 15 + [-1]])
def test_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        endpoint_errors(dc_levels_v(), codes)
