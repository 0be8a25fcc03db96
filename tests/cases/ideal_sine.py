#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ideal_sine.py  ideal 10-bit quantiser of a coherent sine
# ----------------------------------------------------------------------------
"""Writes tests/cases/ideal_sine/ as the model bench leaves a corner: model_codes.txt and command.log.

The sine is 511 LSB peak, 2007 cycles in 4096 conversions (980 kHz at 2 MS/s), through the
converter's ideal transfer. The printed figures come from a plain unwindowed FFT, as a model run
would print them.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from arolla.transfer import ideal_code  # noqa: E402

SAMPLES = 4096
CYCLES = 2007           # odd, so every phase is sampled once
AMPLITUDE = 511.0       # LSB; 511.5 would clip at code 1023
PHASE = 0.3


def codes():
    time = np.arange(SAMPLES)
    return [ideal_code(AMPLITUDE * math.sin(2 * math.pi * CYCLES * step / SAMPLES + PHASE)) for step in time]


def figures(values):
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.fft(values - values.mean())) ** 2
    half = power[1:SAMPLES // 2]
    tone = int(np.argmax(half)) + 1
    signal = power[tone] + power[SAMPLES - tone]
    rest = np.concatenate([power[1:tone], power[tone + 1:SAMPLES - tone], power[SAMPLES - tone + 1:]])
    single = np.concatenate([half[:tone - 1], half[tone:]]) * 2
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / max(single.max(), 2 * power[SAMPLES // 2]))
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02, "tone_bin": tone, "samples": SAMPLES}


def main():
    folder = Path(__file__).resolve().parent / "ideal_sine"
    folder.mkdir(exist_ok=True)
    values = codes()
    (folder / "model_codes.txt").write_text("".join(f"{value}\n" for value in values))
    printed = figures(values)
    (folder / "command.log").write_text("".join(
        f"{name} = {value:.6g}\n" if isinstance(value, float) else f"{name} = {value}\n"
        for name, value in printed.items()))
    print((folder / "command.log").read_text(), end="")


if __name__ == "__main__":
    main()
