# ----------------------------------------------------------------------------
# test_cdac_weights.py  weight and capacitance readout of the array bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from arolla import cdac_weights
from arolla.cdac_weights import BITS, NAMES, report
from arolla.transfer import UNITS, MeasurementError

VREF = 1.2
EDGE = 0.1e-9
CHARGE = 20e-15
PULSE = 2e-9
UNIT_F = 3.6e-15
OWN_F = 0.3e-15          # strap over its own bottom plate, a unit
FIXED_F = 25e-15         # top plate to nodes that do not switch


def ramp(time, start, high, low):
    return high + (low - high) * np.clip((time - start) / EDGE, 0, 1)


def pulse(time, start, level):
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - start - PULSE) / EDGE, 0, 1)
    return level * (rise - fall)


def write_bench_output(path, units=None, fixed=(FIXED_F, FIXED_F), drop=()):
    """cdac_weights.dat as the bench writes it, from an ideal array: units[side][bit] in units."""
    units = units or {side: dict(zip(BITS, UNITS)) for side in "pn"}
    time = np.arange(0, 67e-9, 10e-12)
    columns = {}
    for side, start in (("p", 7e-9), ("n", 37e-9)):
        for k, bit in enumerate(BITS):
            name = f"b{side}{bit}"
            columns[name] = np.full_like(time, VREF) if name in drop else ramp(time, start + 3e-9 * k, VREF, 0.0)
    columns["charge_p"] = pulse(time, 1e-9, CHARGE / PULSE)
    columns["charge_n"] = pulse(time, 4e-9, CHARGE / PULSE)
    columns["charge_unit"] = pulse(time, 1e-9, CHARGE / PULSE / 512)
    for index, side in enumerate("pn"):
        switched = {bit: units[side][bit] * (UNIT_F + OWN_F) for bit in BITS}
        total = sum(abs(value) for value in switched.values()) + fixed[index]
        charge = np.concatenate(([0], np.cumsum(0.5 * (columns[f"charge_{side}"][1:] + columns[f"charge_{side}"][:-1])
                                               * np.diff(time))))
        moved = sum(switched[bit] * (columns[f"b{side}{bit}"] - VREF) for bit in BITS)
        columns[f"top_{side}"] = 0.6 + (moved + charge) / total
    unit_charge = np.concatenate(([0], np.cumsum(0.5 * (columns["charge_unit"][1:] + columns["charge_unit"][:-1])
                                                * np.diff(time))))
    columns["unit_top"] = 0.6 + unit_charge / UNIT_F
    np.savetxt(path, np.column_stack([time] + [columns[name] for name in NAMES]), fmt="%.12e")
    return path


def figures(path):
    return {name: float(value) for name, value in (line.split(" = ") for line in report(path, VREF))}


def ideal():
    return {side: dict(zip(BITS, UNITS)) for side in "pn"}


def test_ideal_array_known_answer(tmp_path):
    found = figures(write_bench_output(tmp_path / "cdac_weights.dat"))
    assert found["max_weight_error_lsb"] == pytest.approx(0, abs=1e-4)
    for side in "pn":
        for bit, units in zip(BITS, UNITS):
            assert found[f"weight_{side}{bit}"] == pytest.approx(units, abs=1e-4)
    assert found["unit_ff"] == pytest.approx(3.6, rel=1e-4)
    assert found["top_wiring_ff"] == pytest.approx(512 * 0.3 + 25, rel=1e-3)
    assert found["top_fixed_ff"] == pytest.approx(25, rel=1e-3)
    assert found["array_share_p"] == pytest.approx(512 * 3.9 / (512 * 3.9 + 25), rel=1e-5)


def test_half_unit_too_many_on_one_bit(tmp_path):
    units = ideal()
    units["n"][5] = 20.5
    found = figures(write_bench_output(tmp_path / "cdac_weights.dat", units))
    assert found["weight_n5"] == pytest.approx(512 * 20.5 / 512.5, abs=1e-3)
    assert found["max_weight_error_lsb"] == pytest.approx(512 * 20.5 / 512.5 - 20, abs=1e-3)


def test_doubled_bit_is_caught(tmp_path):
    units = ideal()
    units["p"][2] = 6
    found = figures(write_bench_output(tmp_path / "cdac_weights.dat", units))
    assert found["max_weight_error_lsb"] == pytest.approx(512 * 6 / 515 - 3, abs=1e-3)


def test_swapped_sign_of_one_bit_is_caught(tmp_path):
    units = ideal()
    units["p"][0] = -1
    found = figures(write_bench_output(tmp_path / "cdac_weights.dat", units))
    assert found["weight_p0"] < 0
    assert found["max_weight_error_lsb"] == pytest.approx(1 + 512 / 510, abs=1e-2)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worst_side_in_either_order(tmp_path, worse):
    units = ideal()
    better = "n" if worse == "p" else "p"
    units[worse][3] = 6.6
    units[better][3] = 6.3
    fixed = (40e-15, 10e-15) if worse == "p" else (10e-15, 40e-15)
    found = figures(write_bench_output(tmp_path / "cdac_weights.dat", units, fixed))
    assert found["max_weight_error_lsb"] == pytest.approx(512 * 6.6 / 512.6 - 6, abs=1e-3)
    assert found["top_fixed_ff"] == pytest.approx(40, rel=1e-3)
    assert found["top_wiring_ff"] == pytest.approx(0.3 * 512 + 3.9 * 0.6 + 40, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        report(tmp_path / "cdac_weights.dat", VREF)


def test_garbled_file_fails(tmp_path):
    path = write_bench_output(tmp_path / "cdac_weights.dat")
    lines = path.read_text().split("\n")
    lines[100] = lines[100].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        report(path, VREF)


def test_bottom_plate_that_never_falls_fails(tmp_path):
    path = write_bench_output(tmp_path / "cdac_weights.dat", drop=("bn4",))
    with pytest.raises(MeasurementError, match="bn4"):
        report(path, VREF)


def test_main_reports_error_without_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert cdac_weights.main() == 1
    assert "error" in capsys.readouterr().err
