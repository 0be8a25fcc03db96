# ----------------------------------------------------------------------------
# test_blocks.py  arithmetic of the model's block runs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from arolla import blocks
from arolla.transfer import MeasurementError


def plates(sides, steps, start=(0.6, 0.6)):
    """Plates before and after each step of a conversion with the given differential steps."""
    p, n = start
    before, after = [], []
    for side, step in zip(sides, steps):
        before.append((p, n))
        if side == "P":
            p -= step
        else:
            n -= step
        after.append((p, n))
    return before, after


def test_steps_known_answer():
    before, after = plates("PNNP", [0.40, 0.30, 0.15, 0.08])
    found = blocks.steps_from_plates(before, after, "PNNP")
    assert [(step, round(value, 6), round(drop, 6)) for step, value, drop in found["P"]] == [(0, 0.4, 0.2), (3, 0.08, 0.04)]
    assert [round(value, 6) for _, value, _ in found["N"]] == [0.3, 0.15]


def test_steps_with_the_sides_swapped_come_out_negative():
    before, after = plates("PN", [0.40, 0.30])
    found = blocks.steps_from_plates(before, after, "NP")
    assert found["N"][0][1] == pytest.approx(-0.4)
    assert found["P"][0][1] == pytest.approx(-0.3)


def test_conversions_switch_each_side_of_every_bit_once():
    assert sorted(blocks.FIRST + blocks.SECOND) == sorted("PN" * blocks.BITS)
    assert all(a != b for a, b in zip(blocks.FIRST, blocks.SECOND))
    times = [blocks.edge_time(conversion, step) for conversion in (0, 1) for step in range(blocks.BITS + 1)]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_tracking_fraction():
    assert blocks.tracking_fraction(1.19, 1.2, -1.2) == pytest.approx(0.01 / 2.4)
    assert blocks.tracking_fraction(-1.19, -1.2, 1.2) == pytest.approx(0.01 / 2.4)
    with pytest.raises(MeasurementError):
        blocks.tracking_fraction(0.0, 1.2, -1.2)
    with pytest.raises(MeasurementError):
        blocks.tracking_fraction(1.0, 1.2, 1.2)


def test_noise_bandwidth_of_an_integrator():
    assert blocks.noise_bandwidth(2e-9) == pytest.approx(250e6)


def test_weights_deck_drives_every_bus_once():
    corner = blocks.Corner(Path("."), "header", "netlist", "cells", 1.8, 1.2, 27.0)
    text = blocks.weights_circuit(corner)
    for side in "pn":
        for bit in range(blocks.BITS):
            assert text.count(f" in_d{side}{bit} sky130_fd_sc_hd__buf_2") == 1


def dc_levels_bench():
    spec = importlib.util.spec_from_file_location("dc_levels_bench", Path(__file__).parent.parent / "benches/dc_levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_gap():
    bench = dc_levels_bench()
    assert bench.model_gap([10, 20, 30], [10, 22, 29]) == 2
    assert bench.model_gap([10, 22, 29], [10, 20, 30]) == 2
    with pytest.raises(MeasurementError):
        bench.model_gap([10, 20], [10, 20, 30])
    with pytest.raises(MeasurementError):
        bench.model_gap([], [])
