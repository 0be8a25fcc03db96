# ----------------------------------------------------------------------------
# convert_report.py  figures of the convert bench from its waveforms
# ----------------------------------------------------------------------------
"""Run after benches/convert.sp: prints the codes, max_error_lsb, dac_settling_lsb and the supplies' power.

At the typical corner it also prints the whole macro's power, macro_uw: the deck's analog,
reference and boundary-buffer power over its conversions, and the routed logic's power from
a gate-level run of build/flow (arolla.logic_power), whose Liberty is the typical one.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .logic_power import LogicPowerError
from .logic_power import measure as logic_power
from .transfer import MeasurementError, dc_levels_v, max_error_lsb
from .waveform import average, codes_at_valid, crossings, read_wrdata, settling_lsb

NAMES = (["clk", "valid"] + [f"dout{bit}" for bit in range(9, -1, -1)] + ["top_p", "top_n", "clkc"]
         + ["i_vdda", "i_vref", "i_vddd"])
CLOCK_PERIOD = 35.714e-9
CONVERSION = 14 * CLOCK_PERIOD
SETTLE_AFTER = 12e-9    # logic and buffers 4 ns, then 8 ns of settling
FIGURES = ("max_error_lsb", "dac_settling_lsb", "analog_uw", "reference_uw", "logic_boundary_uw")
ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
MACRO_CORNER = "tt"     # the logic's power is read at the typical Liberty only


def measure(path, vdd, vref):
    """Codes, max_error_lsb where there are 16 codes, dac_settling_lsb and the supplies' power in uW."""
    time, waves = read_wrdata(path, NAMES)
    edges = crossings(time, waves["valid"], 0.5 * vdd)
    codes = codes_at_valid(time, waves["valid"], [waves[f"dout{bit}"] for bit in range(9, -1, -1)],
                           vdd, 0.5 * CLOCK_PERIOD)
    found = {"codes": codes}
    if len(codes) == 16:
        found["max_error_lsb"] = max_error_lsb(dc_levels_v(), codes)

    # power over the converted conversions; a source's current is negative while it delivers
    if len(edges):
        start, stop = edges[0] - CONVERSION, edges[-1]
        found["analog_uw"] = -1e6 * (vdd * average(time, waves["i_vdda"], start, stop)
                                     + vref * average(time, waves["i_vref"], start, stop))
        found["reference_uw"] = -1e6 * vref * average(time, waves["i_vref"], start, stop)
        found["logic_boundary_uw"] = -1e6 * vdd * average(time, waves["i_vddd"], start, stop)

    # residue settling before each comparison, first conversion left out
    rises = crossings(time, waves["clk"], 0.5 * vdd)
    falls = crossings(time, waves["clkc"], 0.5 * vdd, rising=False)
    falls = falls[falls > falls[0] + CONVERSION] if len(falls) else falls
    if not len(falls):
        raise MeasurementError("the comparator clock never fell")
    found["dac_settling_lsb"] = settling_lsb(time, waves["top_p"], waves["top_n"], rises, falls, SETTLE_AFTER)
    return found


def macro_uw(found, logic):
    """Whole-macro power: analog and reference, boundary buffers, and the logic's total."""
    parts = [found.get("analog_uw"), found.get("logic_boundary_uw"), logic.get("total_uw")]
    if any(part is None or not np.isfinite(part) or part < 0 for part in parts):
        raise MeasurementError(f"the macro's power needs analog, boundary and logic power, not {parts}")
    return sum(parts)


def report(path, vdd, vref, logic=None):
    """Lines of figures; with logic (arolla.logic_power's figures), the whole macro's power too."""
    found = measure(path, vdd, vref)
    lines = [f"conversions = {len(found['codes'])}"]
    lines += [f"code_{k:02d} = {code}" for k, code in enumerate(found["codes"])]
    lines += [f"{name} = {found[name]:.4g}" for name in FIGURES if name in found]
    if logic is not None:
        lines += [f"logic_uw = {logic['total_uw']:.4g}", f"macro_uw = {macro_uw(found, logic):.4g}"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        logic = None
        if os.environ.get("SIGNOFF_CORNER") == MACRO_CORNER:
            logic = logic_power(FLOW, folder / "logic_power")
        lines = report(folder / "convert.dat", vdd, vref, logic)
    except (KeyError, ValueError, MeasurementError, LogicPowerError, OSError) as error:
        print(f"convert_report: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
