# ----------------------------------------------------------------------------
# test_offset_search.py  offset bench arithmetic without ngspice
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

STEP = 0.45e-3


def raises(error, function, *arguments):
    try:
        function(*arguments)
    except error:
        return True
    return False


def run_bisection(trip, start, span, count):
    """Decisions of an ideal comparator whose input follows the bench's integrator."""
    decisions, level = [], start
    for step in offset.bisection_steps(span, count):
        decision = int(level > trip)
        decisions.append(decision)
        level += -step if decision else step
    return decisions


def linear_trim(untrimmed):
    """Trip point of a bank symmetric about code 31.5 that lowers it by STEP a code."""
    return lambda code: untrimmed - STEP * (code - 31.5)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------
def test_bisection_finds_known_trip_of_either_sign():
    for trip in (3.2e-3, -3.2e-3, 17.3e-3, -0.05e-3):
        decisions = run_bisection(trip, 0.0, 0.04, 10)
        assert abs(offset.bisection_estimate(0.0, 0.04, decisions) - trip) <= 0.04 / 2 ** 10


def test_bisection_from_a_start_value():
    decisions = run_bisection(15.1e-3, 14.2e-3, 0.016, 8)
    assert abs(offset.bisection_estimate(14.2e-3, 0.016, decisions) - 15.1e-3) <= 0.016 / 2 ** 8


def test_bisection_steps_halve():
    assert offset.bisection_steps(0.04, 3) == [0.02, 0.01, 0.005]


def test_bisection_refuses_bad_decisions():
    assert raises(ValueError, offset.bisection_estimate, 0.0, 0.04, [])
    assert raises(ValueError, offset.bisection_estimate, 0.0, 0.04, [1, 2, 0])


def test_saturation_flags_a_trip_beyond_the_span():
    assert offset.saturated(run_bisection(50e-3, 0.0, 0.04, 6))
    assert not offset.saturated(run_bisection(5e-3, 0.0, 0.04, 6))


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
def test_trim_search_positive_offset():
    trip = linear_trim(5e-3)
    low, high = offset.trim_search(trip)
    assert (low, high) == (42, 43)
    assert offset.nearer_code({low: trip(low), high: trip(high)}) == 43


def test_trim_search_negative_offset():
    trip = linear_trim(-5e-3)
    low, high = offset.trim_search(trip)
    assert (low, high) == (20, 21)
    assert offset.nearer_code({low: trip(low), high: trip(high)}) == 20


def test_trim_search_ends_at_the_bank_limits():
    assert offset.trim_search(linear_trim(20e-3)) == (63, 63)
    assert offset.trim_search(linear_trim(-20e-3)) == (0, 1)


def test_nearer_code_in_both_orders():
    assert offset.nearer_code({36: 0.336e-3, 37: -0.133e-3}) == 37
    assert offset.nearer_code({37: -0.133e-3, 36: 0.336e-3}) == 37
    assert offset.nearer_code({36: -0.1e-3, 37: 0.3e-3}) == 36
    assert raises(ValueError, offset.nearer_code, {})


# ----------------------------------------------------------------------------
# Alpha and ngspice output
# ----------------------------------------------------------------------------
def test_alpha_from_a_known_step():
    assert abs(offset.alpha_from_step(0.6, 0.6 - 0.6 * 0.943, 0.6) - 0.943) < 1e-9
    assert raises(ValueError, offset.alpha_from_step, 0.6, 0.9, 0.6)


def test_parse_values_reads_printed_numbers():
    text = "m0_d0 = 1.7999e+00\nm0_moved = -2.4414060000e-03\nop_vthp = 7.3e-04\n"
    values = offset.parse_values(text, ["m0_d0", "m0_moved"])
    assert values == {"m0_d0": 1.7999, "m0_moved": -2.441406e-3}


def test_parse_values_refuses_garbled_output():
    assert raises(ValueError, offset.parse_values, "m0_d0 = 1.79e+0x\nm0_moved = 1e-3\n", ["m0_d0", "m0_moved"])
    assert raises(ValueError, offset.parse_values, "m0_d0 = nan\n", ["m0_d0"])
    assert raises(ValueError, offset.parse_values, "m0_moved = 1e-3\n", ["m0_d0", "m0_moved"])
    assert raises(ValueError, offset.parse_values, "m0_d0 = 1\nm0_d0 = 0\n", ["m0_d0"])


def test_bench_windows_match_the_bisection_steps():
    points = offset.window_source().split("pwl(")[1].rstrip(")").split()
    amplitudes = sorted({float(value) for value in points[1::2]} - {0.0}, reverse=True)
    steps = offset.bisection_steps(1.0, offset.MAX_COMPARISONS)
    assert len(amplitudes) == len(steps)
    assert all(abs(a - b) <= 1e-6 * b for a, b in zip(amplitudes, steps))


# ----------------------------------------------------------------------------
# Trim figures
# ----------------------------------------------------------------------------
def bank_trips(step=STEP, centre=0.0, carries=None):
    """Trip points at the codes the figures read, of a linear bank with chosen carry steps."""
    trips = {code: centre - step * (code - 31.5) for code in (0, 63, 15, 16, 31, 32, 47, 48)}
    for (low, high), size in (carries or {}).items():
        trips[high] = trips[low] - size
    return trips


def extremes_scaled(factors, step=STEP):
    return {condition: bank_trips(step * factor) for condition, factor in zip(offset.EXTREMES, factors)}


def test_trim_range_and_step_of_a_known_bank():
    trips = bank_trips(0.45e-3, centre=1.3e-3)
    assert abs(offset.trim_range(trips) - 14.175e-3) < 1e-9
    assert abs(offset.trim_swing(trips) - 28.35e-3) < 1e-9
    assert abs(offset.trim_step(trips) - 0.45e-3) < 1e-9


def test_trim_figures_refuse_a_reversed_bank():
    trips = bank_trips()
    reversed_trips = {code: -value for code, value in trips.items()}
    assert raises(ValueError, offset.trim_range, reversed_trips)
    assert raises(ValueError, offset.trim_step, reversed_trips)


def test_trim_step_picks_the_largest_carry_in_either_place():
    first = bank_trips(carries={(15, 16): 0.58e-3, (47, 48): 0.50e-3})
    last = bank_trips(carries={(15, 16): 0.50e-3, (47, 48): 0.58e-3})
    assert abs(offset.trim_step(first) - 0.58e-3) < 1e-9
    assert abs(offset.trim_step(last) - 0.58e-3) < 1e-9


def test_trim_step_keeps_the_mean_when_the_carries_are_small():
    trips = bank_trips(carries={(31, 32): 0.2e-3})
    assert abs(offset.trim_step(trips) - 0.45e-3) < 1e-9


def test_trim_step_refuses_a_carry_that_goes_backwards():
    trips = bank_trips(carries={(31, 32): -0.1e-3})
    assert raises(ValueError, offset.trim_step, trips)


def test_trim_drift_of_a_known_change():
    drift, condition = offset.trim_drift(bank_trips(), extremes_scaled((0.9, 1.0, 1.0, 1.1)))
    assert abs(drift - 0.1) < 1e-9


def test_trim_drift_picks_the_worst_at_the_first_and_the_last_extreme():
    drift, condition = offset.trim_drift(bank_trips(), extremes_scaled((1.17, 1.05, 0.95, 1.02)))
    assert abs(drift - 0.17) < 1e-9 and condition == offset.EXTREMES[0]
    drift, condition = offset.trim_drift(bank_trips(), extremes_scaled((1.02, 1.05, 0.95, 1.17)))
    assert abs(drift - 0.17) < 1e-9 and condition == offset.EXTREMES[-1]


def test_trim_drift_counts_a_larger_negative_change():
    drift, condition = offset.trim_drift(bank_trips(), extremes_scaled((0.78, 1.0, 1.0, 1.17)))
    assert abs(drift - 0.22) < 1e-9 and condition == offset.EXTREMES[0]
    drift, condition = offset.trim_drift(bank_trips(), extremes_scaled((1.17, 1.0, 1.0, 0.78)))
    assert abs(drift - 0.22) < 1e-9 and condition == offset.EXTREMES[-1]


def test_trim_figures_refuse_missing_or_garbled_trip_points():
    trips = bank_trips()
    del trips[47]
    assert raises(ValueError, offset.trim_step, trips)
    assert raises(ValueError, offset.trim_range, {0: 14e-3})
    for garbled in (float("nan"), float("inf"), None, "14e-3", True):
        trips = bank_trips()
        trips[0] = garbled
        assert raises(ValueError, offset.trim_range, trips)
    extremes = extremes_scaled((1.0, 1.0, 1.0, 1.0))
    del extremes[offset.EXTREMES[2]]
    assert raises(ValueError, offset.trim_drift, bank_trips(), extremes)
    extremes = extremes_scaled((1.0, 1.0, 1.0, 1.0))
    extremes[offset.EXTREMES[1]][63] = float("nan")
    assert raises(ValueError, offset.trim_drift, bank_trips(), extremes)
