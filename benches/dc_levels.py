#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_levels.py  trim search on the whole macro, then the 16 levels
# ----------------------------------------------------------------------------
"""Command bench. Runs benches/convert.sp on this corner's header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla.convert_report import measure                       # noqa: E402
from arolla.transfer import MeasurementError                     # noqa: E402
from model import trim                                           # noqa: E402

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector")


class SimulationError(RuntimeError):
    pass


def deck(name, header, netlist, folder, params):
    """convert.sp on the given models and cells, with some of its parameters changed."""
    text = (ROOT / "benches/convert.sp").read_text()
    top = folder / "arolla_adc.spice"
    top.write_text((ROOT / "cells/arolla_adc.spice").read_text().replace("$ROOT", str(ROOT)))
    include = ".include ../cells/arolla_adc.spice"
    if text.count(include) != 1:
        raise SimulationError(f"benches/convert.sp no longer holds '{include}'")
    text = text.replace(include, f'.include "{header}"\n.include "{netlist}"\n.include "{top}"')
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {key}\s*=.*$", f".param {key} = {value}", text)
        if count != 1:
            raise SimulationError(f"benches/convert.sp has {count} lines '.param {key} = ...'")
    text = text.replace("wrdata convert.dat", f"wrdata {name}.dat")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(name, header, netlist, folder, params):
    path = deck(name, header, netlist, folder, params)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or FAILED.search(done.stdout + done.stderr):
        raise SimulationError(f"ngspice failed on {path}; see {name}.log")
    return measure(folder / f"{name}.dat", float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # trim search, one zero-input conversion after the discarded first
    def zero_input(code):
        found = simulate(f"trim{code:02d}", header, netlist, folder, {"trim": code, "zero": 1, "nconv": 2})
        if len(found["codes"]) != 1:
            raise SimulationError(f"trim {code}: {len(found['codes'])} codes from one valid conversion")
        print(f"zero_input_code_trim{code:02d} = {found['codes'][0]}")
        return trim.histogram(found["codes"])

    code, _ = trim.search(zero_input, samples=1)
    print(f"trim_code = {code}")

    levels = simulate("levels", header, netlist, folder, {"trim": code})
    print(f"conversions = {len(levels['codes'])}")
    for index, value in enumerate(levels["codes"]):
        print(f"code_{index:02d} = {value}")
    if "max_error_lsb" in levels:
        print(f"max_error_lsb = {levels['max_error_lsb']:.4g}")
    print(f"dac_settling_lsb = {levels['dac_settling_lsb']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, SimulationError, MeasurementError, trim.HistogramError) as error:
        print(f"dc_levels: {error}", file=sys.stderr)
        sys.exit(1)
