#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""Draws doc/transfer_error.png and doc/model_spectrum.png from a signoff run folder.

python3 doc/plots.py build/signoff/arolla [--out doc] [--codes FOLDER]

--codes takes the spectrum from FOLDER (model_codes.txt and command.log, as the model bench
leaves them) in place of the run's worst corner of the sndr row.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from arolla.transfer import CODE_MAX, MeasurementError, dc_levels_v, endpoint_errors   # noqa: E402
from tables import TablesError, read_values                                            # noqa: E402
from model import spectrum as tone_analysis                                             # noqa: E402

SAMPLE_RATE = 2e6           # conversions per second
FULL_SCALE = 512.0          # peak of a full-scale sine, in codes
LEVELS = 16
MIN_SAMPLES = 1024
PRINTED = re.compile(r"\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S.*?)\s*")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_printed(path):
    """Every 'name = value' line of a bench log: name -> the values printed under it, as text."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := PRINTED.fullmatch(line):
            found.setdefault(match["name"], []).append(match["value"])
    return found


def printed_number(printed, name, path, integer=False):
    if len(printed.get(name, [])) != 1:
        raise PlotError(f"{path}: {len(printed.get(name, []))} lines '{name} = ...', one expected")
    text = printed[name][0]
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {name} = {text} is not a number") from None
    if not math.isfinite(value) or (integer and value != int(value)):
        raise PlotError(f"{path}: {name} = {text} is not a{'n integer' if integer else ' finite number'}")
    return int(value) if integer else value


def row_values(run, row):
    """(value, corner) of a row from the run's values.csv."""
    try:
        values = read_values(Path(run) / "spec" / "values.csv")
    except TablesError as error:
        raise PlotError(str(error)) from None
    if row not in values:
        raise PlotError(f"{run}: row {row} has no values")
    return [(value, re.split(r"[ ,]", where, maxsplit=1)[0]) for value, where, _ in values[row]]


# ----------------------------------------------------------------------------
# Transfer error
# ----------------------------------------------------------------------------
def level_codes(folder):
    """The 16 level codes that dc_levels printed at one corner."""
    path = Path(folder) / "command.log"
    if not Path(folder).is_dir():
        raise PlotError(f"no corner folder {folder}")
    printed = read_printed(path)
    codes = [printed_number(printed, f"code_{index:02d}", path, integer=True) for index in range(LEVELS)]
    if f"code_{LEVELS:02d}" in printed:
        raise PlotError(f"{path}: more than {LEVELS} level codes")
    return codes, printed_number(printed, "max_error_lsb", path)


def transfer_error(codes):
    """Code minus ideal after endpoint gain correction, in LSB, at each of the 16 levels."""
    try:
        return endpoint_errors(dc_levels_v(), codes)
    except MeasurementError as error:
        raise PlotError(str(error)) from None


def transfer_errors(run):
    """Corner -> errors, for every corner of the dc_levels row."""
    errors = {}
    for value, corner in row_values(run, "dc_levels"):
        codes, printed = level_codes(Path(run) / "spec" / "dc_levels" / corner)
        errors[corner] = transfer_error(codes)
        largest = float(np.max(np.abs(errors[corner])))
        for name, figure in (("command.log", printed), ("values.csv", value)):
            if abs(largest - figure) > 1e-3:
                raise PlotError(f"{corner}: the codes give {largest:.4f} LSB, {name} holds {figure}")
    return errors


def plot_transfer(errors, path):
    levels = np.array(dc_levels_v())
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100, layout="constrained")
    for corner, error in errors.items():
        axes.plot(levels, error, marker="o", markersize=3.5, linewidth=1.2,
                  label=f"{corner}, largest {np.max(np.abs(error)):.2f} LSB")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("error after endpoint correction (LSB)")
    axes.set_title("16 DC levels after trim (schematic cells, extracted array)", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    figure.legend(fontsize=8, ncol=2, loc="outside lower center", frameon=False)
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no codes {path}")
    codes = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not re.fullmatch(r"\d+", text) or int(text) > CODE_MAX:
            raise PlotError(f"{path}:{index}: '{line}' is not a code of 0 to {CODE_MAX}")
        codes.append(int(text))
    if len(codes) < MIN_SAMPLES:
        raise PlotError(f"{path}: {len(codes)} codes, at least {MIN_SAMPLES} needed")
    return np.array(codes)


def spectrum(codes):
    """One-sided spectrum with no window, since the tone is coherent.

    Returns the bin frequencies (Hz), the level of each bin (dBFS), the tone's bin, SNDR and SFDR (dB),
    the last two from the model's own tone analysis.
    """
    codes = np.asarray(codes, dtype=float)
    try:
        power = tone_analysis.power_spectrum(codes)
        power[0] = 0.0
        tone = int(np.argmax(power))
        if tone == 0:
            raise tone_analysis.SpectrumError("the codes hold no tone")
        found = tone_analysis.analyse(codes, tone)
    except tone_analysis.SpectrumError as error:
        raise PlotError(str(error)) from None
    level = 10 * np.log10(np.maximum(2 * power, 1e-30) / FULL_SCALE ** 2)
    return np.arange(len(power)) * SAMPLE_RATE / len(codes), level, tone, found["sndr_db"], found["sfdr_db"]


def model_spectrum(folder):
    """Spectrum of one model run; its printed figures must agree with the codes."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no corner folder {folder}")
    codes = read_codes(folder / "model_codes.txt")
    log = folder / "command.log"
    printed = read_printed(log)
    figures = {name: printed_number(printed, name, log) for name in ("sndr_db", "sfdr_db", "enob")}
    if printed_number(printed, "samples", log, integer=True) != len(codes):
        raise PlotError(f"{folder}: {len(codes)} codes, command.log says {printed['samples'][0]}")
    frequency, level, tone, sndr, sfdr = spectrum(codes)
    if printed_number(printed, "tone_bin", log, integer=True) != tone:
        raise PlotError(f"{folder}: the tone is in bin {tone}, command.log says {printed['tone_bin'][0]}")
    if abs(sndr - figures["sndr_db"]) > 0.5:
        raise PlotError(f"{folder}: the codes give SNDR {sndr:.2f} dB, command.log says {figures['sndr_db']}")
    return frequency, level, tone, figures


def worst_corner(values):
    """Corner of the least SNDR."""
    if not values:
        raise PlotError("the sndr row has no values")
    return min(values, key=lambda pair: pair[0])[1]


def plot_spectrum(frequency, level, tone, figures, label, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.6, color="#1f4e79",
              label=f"{label}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB")
    axes.plot(frequency[tone] / 1e3, level[tone], "o", markersize=4, color="#c0392b",
              label=f"tone {frequency[tone] / 1e3:.1f} kHz, {level[tone]:.2f} dBFS")
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    # An ideal quantiser leaves the even bins empty, so the axis follows the median of the others.
    filled = level[1:][level[1:] > -250]
    axes.set_ylim(max(np.floor((np.median(filled) - 25) / 20) * 20, -160), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model output spectrum, {2 * (len(frequency) - 1)} samples, no window (coherent tone)",
                   fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of signoff run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--codes", help="model run folder used in place of the run's worst corner")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        plot_transfer(transfer_errors(args.run), out / "transfer_error.png")
        if args.codes:
            folder, label = Path(args.codes), Path(args.codes).name
        else:
            values = row_values(args.run, "sndr")
            corner = worst_corner(values)
            folder, label = Path(args.run) / "spec" / "model" / corner, corner
        frequency, level, tone, figures = model_spectrum(folder)
        if not args.codes and not math.isclose(min(values)[0], figures["sndr_db"], rel_tol=1e-4):
            raise PlotError(f"{corner}: SNDR {min(values)[0]} in values.csv, {figures['sndr_db']} in command.log")
        plot_spectrum(frequency, level, tone, figures, label, out / "model_spectrum.png")
    except (PlotError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for name in ("transfer_error.png", "model_spectrum.png"):
        print(f"wrote {out / name} ({(out / name).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
