# ----------------------------------------------------------------------------
# test_waveform.py  code and settling readout of the convert bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from arolla import convert_report
from arolla.transfer import LSB_V, MeasurementError, dc_levels_v, ideal_code
from arolla.waveform import average, codes_at_valid, crossings, read_wrdata, settling_lsb

VDD = 1.8
VREF = 1.2
PERIOD = convert_report.CLOCK_PERIOD
STEP = 0.1e-9


def test_crossings_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.clip((time - 2e-9) / 1e-9, 0, 1) * VDD - np.clip((time - 6e-9) / 1e-9, 0, 1) * VDD
    assert crossings(time, ramp, 0.9) == pytest.approx([2.5e-9], abs=1e-12)
    assert crossings(time, ramp, 0.9, rising=False) == pytest.approx([6.5e-9], abs=1e-12)


def write_bench_output(path, codes, settle_tau=1e-9, settle_step=100 * LSB_V, currents=(-10e-6, -2e-6, -1e-6)):
    """A convert.dat as the bench writes it: one conversion with no valid, then one valid pulse a code."""
    conversion = 14 * PERIOD
    start = 2.5 * PERIOD
    end = start + (len(codes) + 1) * conversion + 1.1 * PERIOD
    time = np.arange(0, end, STEP)
    phase = np.mod(time - 0.5 * PERIOD, PERIOD)
    clock = np.where(phase < 0.5 * PERIOD, VDD, 0.0)
    valid = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for index, value in enumerate(codes):
        edge = start + (index + 2) * conversion
        valid[(time >= edge) & (time < edge + PERIOD)] = VDD
        later = time >= edge
        for bit in range(10):
            bits[9 - bit, later] = VDD * ((value >> bit) & 1)
    # comparator clock low in the low half of cycles 3 to 13; a DAC step at each rising edge
    cycle = np.floor((time - start) / PERIOD).astype(int) % 14
    compare = (time > start) & (cycle >= 3) & (phase >= 0.5 * PERIOD)
    clkc = np.where(compare, 0.0, VDD)
    since = np.mod(time - 0.5 * PERIOD, PERIOD)
    top_p = 0.6 - settle_step * np.exp(-since / settle_tau)
    top_n = np.full_like(time, 0.6)
    supplies = [np.full_like(time, current) for current in currents]
    # 20 uA more on vdda outside the converted conversions, which the power window must leave out
    supplies[0][time < start + conversion] -= 20e-6
    np.savetxt(path, np.column_stack([time, clock, valid, *bits, top_p, top_n, clkc, *supplies]), fmt="%.9e")


def test_report_known_codes(tmp_path):
    levels = dc_levels_v()
    codes = [ideal_code(v / LSB_V, 0.96) for v in levels]
    codes[5] += 3
    write_bench_output(tmp_path / "convert.dat", codes)
    lines = dict(line.split(" = ") for line in convert_report.report(tmp_path / "convert.dat", VDD, VREF))
    assert int(lines["conversions"]) == 16
    assert [int(lines[f"code_{k:02d}"]) for k in range(16)] == codes
    assert float(lines["max_error_lsb"]) == pytest.approx(3.0, abs=0.6)
    # 10 uA from 1.8 V and 2 uA from 1.2 V
    assert float(lines["analog_uw"]) == pytest.approx(20.4, rel=1e-3)
    assert float(lines["reference_uw"]) == pytest.approx(2.4, rel=1e-3)
    assert float(lines["logic_boundary_uw"]) == pytest.approx(1.8, rel=1e-3)


def test_macro_power_known_answer(tmp_path):
    # 20.4 uW analog and reference, 1.8 uW boundary buffers, 30 uW logic
    codes = [ideal_code(v / LSB_V) for v in dc_levels_v()]
    write_bench_output(tmp_path / "convert.dat", codes)
    lines = dict(line.split(" = ") for line in
                 convert_report.report(tmp_path / "convert.dat", VDD, VREF, {"total_uw": 30.0}))
    assert float(lines["logic_uw"]) == pytest.approx(30.0)
    assert float(lines["macro_uw"]) == pytest.approx(52.2, rel=1e-3)
    assert "macro_uw" not in dict(line.split(" = ") for line in
                                  convert_report.report(tmp_path / "convert.dat", VDD, VREF))


@pytest.mark.parametrize("found, logic", [
    ({"analog_uw": 20.0, "logic_boundary_uw": 4.0}, {}),
    ({"analog_uw": 20.0}, {"total_uw": 30.0}),
    ({"logic_boundary_uw": 4.0}, {"total_uw": 30.0}),
    ({"analog_uw": 20.0, "logic_boundary_uw": 4.0}, {"total_uw": float("nan")}),
    ({"analog_uw": -20.0, "logic_boundary_uw": 4.0}, {"total_uw": 30.0}),
])
def test_macro_power_refuses_a_missing_or_garbled_part(found, logic):
    with pytest.raises(MeasurementError):
        convert_report.macro_uw(found, logic)


def test_settling_known_answer(tmp_path):
    # 100 LSB step with tau 1 ns: exp(-12) 100 = 6e-4 LSB; with tau 4 ns: exp(-3) 100 = 5 LSB
    levels = dc_levels_v()
    codes = [ideal_code(v / LSB_V) for v in levels]
    for tau, expected in ((1e-9, 100 * np.exp(-12)), (4e-9, 100 * (np.exp(-3) - np.exp(-17.55 / 4)))):
        write_bench_output(tmp_path / "convert.dat", codes, settle_tau=tau)
        lines = dict(line.split(" = ") for line in convert_report.report(tmp_path / "convert.dat", VDD, VREF))
        assert float(lines["dac_settling_lsb"]) == pytest.approx(expected, rel=0.1, abs=1e-3)


def test_missing_valid_pulses_give_no_error_figure(tmp_path):
    levels = dc_levels_v()
    codes = [ideal_code(v / LSB_V) for v in levels][:12]
    write_bench_output(tmp_path / "convert.dat", codes)
    lines = dict(line.split(" = ") for line in convert_report.report(tmp_path / "convert.dat", VDD, VREF))
    assert lines["conversions"] == "12" and "max_error_lsb" not in lines


def test_codes_msb_first():
    time = np.linspace(0, 100e-9, 2001)
    valid = np.where((time > 20e-9) & (time < 50e-9), VDD, 0.0)
    bits = [np.full_like(time, VDD if bit == 9 else 0.0) for bit in range(9, -1, -1)]
    assert codes_at_valid(time, valid, bits, VDD, 10e-9) == [512]


def test_settling_refuses_a_window_past_the_comparison():
    time = np.linspace(0, 40e-9, 401)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        settling_lsb(time, flat, flat, np.array([0.0]), np.array([10e-9]), 12e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat", ["a"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "convert.dat"
    for text in ("0 0\n1e-9 garbled\n", "0 0 0\n1e-9 1 1\n", "0 0\n", "0 0\n0 1\n", "0 0\n1e-9 nan\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_wrdata(path, ["a"])


def test_average_known_answer():
    time = np.linspace(0, 10e-9, 11)
    value = np.where(time < 5e-9, 1.0, 3.0)
    assert average(time, value, 6e-9, 9e-9) == pytest.approx(3.0)
    assert average(time, time, 0, 10e-9) == pytest.approx(5e-9)
    with pytest.raises(MeasurementError):
        average(time, value, 5e-9, 11e-9)


def test_main_fails_without_its_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert convert_report.main() == 1
