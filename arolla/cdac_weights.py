# ----------------------------------------------------------------------------
# cdac_weights.py  bit weights and top-plate capacitance of the array
# ----------------------------------------------------------------------------
"""Run after benches/cdac_weights.sp: prints each bit's weight, max_weight_error_lsb and top_wiring_ff."""

import os
import sys
from pathlib import Path

import numpy as np

from .transfer import UNITS, MeasurementError
from .waveform import crossings, read_wrdata, sample

BITS = tuple(range(9, -1, -1))
SIDES = ("p", "n")
TOTAL_UNITS = sum(UNITS)
NAMES = (["top_p", "top_n", "unit_top", "charge_p", "charge_n", "charge_unit"]
         + [f"b{side}{bit}" for side in SIDES for bit in BITS])
GUARD = 0.3e-9          # a reading is taken this long before the next event
SETTLED = 1e-4          # largest drift over the last 0.5 ns of a step, as a share of the step


def _pulse_start(time, current, name):
    """Start of the one charge pulse on a current."""
    peak = np.max(np.abs(current))
    starts = crossings(time, np.abs(current), 0.5 * peak) if peak > 0 else []
    if len(starts) != 1:
        raise MeasurementError(f"{name} must carry exactly one charge pulse, found {len(starts)}")
    return float(starts[0])


def _fall(time, plate, vref, name):
    falls = crossings(time, plate, 0.5 * vref, rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"the bottom plate {name} must fall once from vref, it fell {len(falls)} times")
    return float(falls[0])


def _step(time, value, start, events, name):
    """Change of value over an event, read just before it and just before the next one."""
    later = [event for event in events if event > start + GUARD]
    end = min(later) - GUARD if later else time[-1]
    before, after = sample(time, value, start - GUARD), sample(time, value, end)
    drift = after - sample(time, value, end - 0.5e-9)
    if abs(drift) > SETTLED * abs(after - before) + 1e-7:
        raise MeasurementError(f"{name} has not settled {end * 1e9:.3g} ns into the run")
    return float(after - before), end


def measure(time, waves, vref):
    """Weights in LSB of J for both sides, the worst error, and the top plates' capacitances in fF."""
    starts = {name: _fall(time, waves[name], vref, name) for name in NAMES[6:]}
    pulses = {side: _pulse_start(time, waves[f"charge_{side}"], f"charge_{side}") for side in (*SIDES, "unit")}
    events = sorted([*starts.values(), *pulses.values()])
    found = {}

    # unit alone, charged with 1/512 of a top plate's charge
    step, end = _step(time, waves["unit_top"], pulses["unit"], events, "unit_top")
    charge = _charge(time, waves["charge_unit"], pulses["unit"] - GUARD, end)
    if not step > 0:
        raise MeasurementError("the unit's plate did not rise with its charge")
    unit_ff = 1e15 * charge / step
    found["unit_ff"] = unit_ff

    worst, wiring, fixed = 0.0, [], []
    for side in SIDES:
        top = waves[f"top_{side}"]
        steps = {bit: _step(time, top, starts[f"b{side}{bit}"], events, f"top_{side}")[0] for bit in BITS}
        total = sum(steps.values())
        if not total < 0:
            raise MeasurementError(f"top_{side} did not fall with its bottom plates")
        for bit, units in zip(BITS, UNITS):
            weight = TOTAL_UNITS * steps[bit] / total
            found[f"weight_{side}{bit}"] = weight
            worst = max(worst, abs(weight - units))

        # capacitance of the top plate, and the share of it that its own bottom plates switch
        step, end = _step(time, top, pulses[side], events, f"top_{side}")
        if not step > 0:
            raise MeasurementError(f"top_{side} did not rise with its charge")
        top_ff = 1e15 * _charge(time, waves[f"charge_{side}"], pulses[side] - GUARD, end) / step
        drop = np.mean([sample(time, waves[f"b{side}{bit}"], starts[f"b{side}{bit}"] - GUARD)
                        - sample(time, waves[f"b{side}{bit}"], time[-1]) for bit in BITS])
        share = -total / drop
        found[f"top_{side}_ff"] = top_ff
        found[f"array_share_{side}"] = share
        wiring.append(top_ff - TOTAL_UNITS * unit_ff)
        fixed.append(top_ff * (1 - share))
    found["max_weight_error_lsb"] = worst
    found["top_wiring_ff"] = max(wiring)
    found["top_fixed_ff"] = max(fixed)
    return found


def _charge(time, current, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


FIGURES = (["max_weight_error_lsb", "top_wiring_ff", "top_fixed_ff", "unit_ff"]
           + [f"top_{side}_ff" for side in SIDES] + [f"array_share_{side}" for side in SIDES]
           + [f"weight_{side}{bit}" for side in SIDES for bit in BITS])


def report(path, vref):
    time, waves = read_wrdata(path, NAMES)
    found = measure(time, waves, vref)
    return [f"{name} = {found[name]:.6g}" for name in FIGURES]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = report(folder / "cdac_weights.dat", float(os.environ["SIGNOFF_VREF"]))
    except (KeyError, ValueError, MeasurementError) as error:
        print(f"cdac_weights: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
