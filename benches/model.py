#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  model SNDR and production trim at one corner
# ----------------------------------------------------------------------------
"""Command bench. The block runs of arolla/blocks.py give the model its parameters at this
corner, the production trim runs on the model, and a coherent tone gives SNDR.

The comparator noise is an estimate from .noise, since ngspice has no periodic noise analysis
and its devices are silent in transient.
"""

import json
import os
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla import blocks                                        # noqa: E402
from arolla.session import SimulationError                       # noqa: E402
from arolla.transfer import MeasurementError                     # noqa: E402
from model import converter, spectrum, trim                      # noqa: E402

SAMPLES = 4096
RATE = 28e6 / 14
TONE = 0.98e6
LEVEL_DB = -1.0
SEED = 20261225
OFFSET_SIGMA = 3.5e-3          # the plan's bound on the untrimmed sigma
OFFSET_DRAWS = 30


def trimmed(parameters, rng):
    """The production procedure on the model: trim code, the trip point left at the low common mode,
    and whether the procedure refused the part.

    A part refused for an offset beyond the trim's range is left at the end of the range that it
    reads from, so that its figures are still printed, and counted as refused."""
    zero = np.zeros(trim.SAMPLES)

    def measure(code):
        return trim.histogram(converter.convert(zero, parameters, code, rng))

    try:
        code, _ = trim.search(measure)
        refused = False
    except trim.UntrimmableError as error:
        print(f"model: {error}", file=sys.stderr)
        code, refused = error.end, True
    return code, float(parameters.offset(parameters.common_mode_low, code)), refused


def main():
    corner = blocks.Corner.from_environment()
    values, record = blocks.model_parameters(corner)
    parameters = converter.Parameters.from_dict(values)
    (corner.folder / "model_parameters.json").write_text(json.dumps(dict(asdict(parameters), **record), indent=1))

    # noise sources, each present and non-zero
    for name in ("noise_high", "noise_low", "ktc"):
        value = getattr(parameters, name)
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"noise source {name} is {value}")

    lsb = converter.LSB
    print(f"alpha = {parameters.alpha:.5f}")
    for side in ("p", "n"):
        steps = getattr(parameters, f"step_{side}")
        for index, step in enumerate(steps):
            print(f"weight_{side}{converter.STEPS - 1 - index} = {step / lsb / parameters.alpha:.4f}")
    print(f"offset_060_mv = {parameters.offset_high * 1e3:.4f}")
    print(f"offset_low_mv = {parameters.offset_low * 1e3:.4f}")
    print(f"trim_step_mv = {parameters.trim_step * 1e3:.4f}")
    print(f"tracking = {parameters.tracking:.4g}")
    print(f"top_plate_ff = {record['top_plate_f'] * 1e15:.1f}")
    print(f"integration_060_ns = {record['integration_high_s'] * 1e9:.3f}")
    print(f"integration_low_ns = {record['integration_low_s'] * 1e9:.3f}")
    print(f"comparator_noise_060_lsb = {parameters.noise_high / lsb:.4f}")
    print(f"comparator_noise_low_lsb = {parameters.noise_low / lsb:.4f}")
    print(f"ktc_lsb = {parameters.ktc / lsb:.4f}")

    # production trim on a seeded sample of comparator offsets, noise on
    rng = np.random.default_rng(SEED)
    draws = rng.normal(0.0, OFFSET_SIGMA, OFFSET_DRAWS)
    residuals, codes, refusals = [], [], 0
    for draw in draws:
        device = replace(parameters, offset_high=parameters.offset_high + draw,
                         offset_low=parameters.offset_low + draw)
        code, residual, refused = trimmed(device, rng)
        codes.append(code)
        residuals.append(residual)
        refusals += refused
    print(f"trim_codes_least = {min(codes)}")
    print(f"trim_codes_greatest = {max(codes)}")
    print(f"trimmed_residual_mv = {max(abs(value) for value in residuals) * 1e3:.4f}")

    # coherent tone at -1 dB of this corner's full scale, the device without mismatch trimmed
    code, _, refused = trimmed(parameters, rng)
    print(f"trim_refused = {refusals + refused}")
    cycles = spectrum.coherent_bin(SAMPLES, RATE, TONE)
    amplitude = parameters.full_scale() * 10 ** (LEVEL_DB / 20)
    codes = converter.convert(spectrum.tone(SAMPLES, cycles, amplitude), parameters, code, rng)
    np.savetxt(corner.folder / "model_codes.txt", codes, fmt="%d")
    found = spectrum.analyse(codes, cycles)
    print(f"trim_code = {code}")
    print(f"samples = {SAMPLES}")
    print(f"tone_bin = {cycles}")
    print(f"tone_mhz = {cycles * RATE / SAMPLES / 1e6:.5f}")
    print(f"amplitude_v = {amplitude:.5f}")
    print(f"sndr_db = {found['sndr_db']:.3f}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")
    print(f"enob = {found['enob']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, SimulationError, MeasurementError, trim.HistogramError,
            converter.ParameterError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
