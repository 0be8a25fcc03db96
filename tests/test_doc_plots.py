# ----------------------------------------------------------------------------
# test_doc_plots.py  transfer error and model spectrum of the datasheet plots
# ----------------------------------------------------------------------------
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from arolla.transfer import LSB_V, dc_levels_v

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "doc_run" / "demo_run"
SINE = ROOT / "tests" / "cases" / "ideal_sine"
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


@pytest.fixture
def run(tmp_path):
    """The case run, with the ideal quantiser's codes as its worst sndr corner."""
    shutil.copytree(CASE, tmp_path / "run")
    shutil.copytree(SINE, tmp_path / "run" / "spec" / "model" / "ss_cold")
    return tmp_path / "run"


def ideal_errors():
    """Quantisation error of ceil(x) + 512 against the line x + 512.5, which endpoint correction gives."""
    levels = [level / LSB_V for level in dc_levels_v()]
    return np.array([math.ceil(x) - x - 0.5 for x in levels])


# ----------------------------------------------------------------------------
# Transfer error
# ----------------------------------------------------------------------------
def test_transfer_error_of_known_codes(run):
    codes, printed = plots.level_codes(run / "spec" / "dc_levels" / "tt")
    expected = ideal_errors()
    expected[4] -= 1            # code_04 is one below the ideal code
    assert np.allclose(plots.transfer_error(codes), expected, atol=1e-9)
    assert plots.transfer_error(codes)[4] == pytest.approx(-1.46)
    assert printed == 1.46


def test_transfer_error_with_gain(run):
    codes, _ = plots.level_codes(run / "spec" / "dc_levels" / "ss_cold")
    errors = plots.transfer_error(codes)
    assert errors[2] == pytest.approx(2 / 3, abs=1e-6)
    assert errors[13] == pytest.approx(-2 / 3, abs=1e-6)
    assert errors[0] == pytest.approx(0, abs=1e-9) and errors[15] == pytest.approx(0, abs=1e-9)


def test_transfer_errors_every_corner(run):
    errors = plots.transfer_errors(run)
    assert list(errors) == ["tt", "ss_cold", "ff_hot"]
    assert [round(float(np.max(np.abs(error))), 4) for error in errors.values()] == [1.46, 0.6667, 1.22]
    assert errors["ff_hot"][7] == pytest.approx(1.22)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("code_07 = 482\n", ""),                        # missing code line
    ("code_03 = 236", "code_03 = 2x6"),             # garbled code
    ("code_03 = 236", "code_03 = 236.5"),           # not an integer
    ("code_03 = 236", "code_03 = 1400"),            # out of range
    ("max_error_lsb = 1.4600", "max_error_lsb = 0.7300"),   # disagrees with the codes
    ("max_error_lsb = 1.4600", "max_error_lsb = nan"),
    ("trim_code = 31", "code_16 = 5"),              # a seventeenth level
    ("trim_code = 31", "code_05 = 359"),            # a level printed twice
])
def test_garbled_level_log_fails(run, old, new):
    edit(run / "spec" / "dc_levels" / "tt" / "command.log", old, new)
    with pytest.raises(plots.PlotError):
        plots.transfer_errors(run)


def test_missing_corner_folder_fails(run):
    shutil.rmtree(run / "spec" / "dc_levels" / "ff_hot")
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.transfer_errors(run)


def test_level_figure_against_values_fails(run):
    edit(run / "spec" / "values.csv", "dc_levels,ff_hot,1.22,", "dc_levels,ff_hot,1.12,")
    with pytest.raises(plots.PlotError, match="values.csv"):
        plots.transfer_errors(run)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def test_spectrum_of_the_ideal_quantiser():
    codes = plots.read_codes(SINE / "model_codes.txt")
    frequency, level, tone, sndr, sfdr = plots.spectrum(codes)
    assert len(codes) == 4096
    assert tone == 2007
    assert frequency[tone] == pytest.approx(2007 / 4096 * 2e6)
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.5)
    assert level[tone] == pytest.approx(20 * math.log10(511 / 512), abs=0.02)
    assert sfdr > 70


def test_spectrum_of_a_known_harmonic():
    """-6.02 dBFS tone with a second harmonic 40 dB below it, no noise."""
    count, cycles = 1024, 101
    step = np.arange(count)
    codes = 512 + 256 * np.sin(2 * np.pi * cycles * step / count) + 2.56 * np.sin(2 * np.pi * 2 * cycles * step / count)
    frequency, level, tone, sndr, sfdr = plots.spectrum(codes)
    assert tone == cycles
    assert level[tone] == pytest.approx(-6.0206, abs=1e-3)
    assert level[2 * cycles] == pytest.approx(-46.0206, abs=1e-3)
    assert sndr == pytest.approx(40, abs=1e-3)
    assert sfdr == pytest.approx(40, abs=1e-3)


def test_worst_corner_either_order():
    assert plots.worst_corner([(62.4, "tt"), (61.9, "ss_cold"), (63.0, "ff_hot")]) == "ss_cold"
    assert plots.worst_corner([(61.9, "tt"), (62.4, "ss_cold"), (63.0, "ff_hot")]) == "tt"
    assert plots.worst_corner([(63.0, "tt"), (62.4, "ss_cold"), (61.9, "ff_hot")]) == "ff_hot"
    with pytest.raises(plots.PlotError):
        plots.worst_corner([])


def test_model_spectrum_of_the_run(run):
    values = plots.row_values(run, "sndr")
    assert plots.worst_corner(values) == "ss_cold"
    _, _, tone, figures = plots.model_spectrum(run / "spec" / "model" / "ss_cold")
    assert tone == 2007 and figures["sndr_db"] == pytest.approx(61.888)


@pytest.mark.parametrize("old, new", [
    ("664\n", ""),              # missing code line
    ("664\n", "664\n\n"),       # empty line
    ("664\n", "6x4\n"),         # garbled code
    ("664\n", "1024\n"),        # out of range
    ("664\n", "-3\n"),
])
def test_garbled_codes_fail(run, old, new):
    edit(run / "spec" / "model" / "ss_cold" / "model_codes.txt", old, new)
    with pytest.raises(plots.PlotError):
        plots.model_spectrum(run / "spec" / "model" / "ss_cold")


@pytest.mark.parametrize("old, new", [
    ("tone_bin = 2007", "tone_bin = 2008"),
    ("sndr_db = 61.888", "sndr_db = 55.9"),
    ("sndr_db = 61.888", "sndr_db = sixty"),
    ("samples = 4096", "samples = 4095"),
    ("sfdr_db = 81.6476\n", ""),
])
def test_garbled_model_log_fails(run, old, new):
    edit(run / "spec" / "model" / "ss_cold" / "command.log", old, new)
    with pytest.raises(plots.PlotError):
        plots.model_spectrum(run / "spec" / "model" / "ss_cold")


def test_short_record_fails(tmp_path):
    (tmp_path / "model_codes.txt").write_text("512\n" * 1000)
    with pytest.raises(plots.PlotError, match="1024"):
        plots.read_codes(tmp_path / "model_codes.txt")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_plots_are_written_small(run, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(run), "--out", str(out)]) == 0
    for name in ("transfer_error.png", "model_spectrum.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert (out / name).stat().st_size < 150_000


def test_missing_model_corner_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "model" / "ss_cold")
    assert plots.main([str(run), "--out", str(tmp_path)]) == 1


def test_model_figure_against_values_fails(run, tmp_path):
    edit(run / "spec" / "values.csv", "sndr,ss_cold,61.888,", "sndr,ss_cold,61.5,")
    assert plots.main([str(run), "--out", str(tmp_path)]) == 1
