#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_levels.py  trim search on the whole macro, then the 16 levels
# ----------------------------------------------------------------------------
"""Command bench. Runs benches/convert.sp on this corner's header and netlist, in one transient.

The first conversion after reset is discarded. The trim search then takes one zero-input
conversion a trial, its trim pins set while the conversion before it ends, and the 16 levels
follow at the code that it found. The transient pauses after each trial so that the search can
choose the next code.

The model then converts the same 16 levels at the same trim, noise off, with its parameters
from this corner's block runs, and model_gap_lsb is the largest difference of the two codes.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla import blocks                                        # noqa: E402
from arolla.convert_report import measure                       # noqa: E402
from arolla.session import Session, SimulationError              # noqa: E402
from arolla.transfer import MeasurementError, dc_levels_v, max_error_lsb   # noqa: E402
from model import converter, trim                                # noqa: E402

# both ends, six trial codes and the neighbour, one conversion each
SEARCH_CONVERSIONS = trim.BITS + 3


def deck(header, netlist, folder, params):
    """convert.sp on the given models and cells without its control block, and that block's lines."""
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
    control = re.search(r"(?ms)^\.control\n(.*?)^\.endc\n", text)
    if not control:
        raise SimulationError("benches/convert.sp has no control block")
    lines = [line for line in control.group(1).replace("\n+", " ").splitlines()
             if line.strip() and not line.startswith("*") and line.strip() != "quit"]
    path = folder / "levels.sp"
    path.write_text(text[:control.start()] + text[control.end():])
    return path, lines


def trim_lines(code, vdd):
    return [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0:g}" for bit in range(trim.BITS)]


class Run:
    """The levels deck in one ngspice session, paused at the end of each conversion."""

    def __init__(self, session, control, vdd):
        self.session = session
        self.vdd = vdd
        run = [line for line in control if line.split()[0] == "tran"]
        if len(run) != 1:
            raise SimulationError("the control block must hold one tran line")
        self.tran = run[0]
        self.before = control[:control.index(self.tran)]
        self.after = control[control.index(self.tran) + 1:]
        self.session.command(*self.before)
        timing = self.session.values("print tclk tstart tconv", names=("tclk", "tstart", "tconv"))
        self.tclk, self.tstart, self.tconv = timing["tclk"], timing["tstart"], timing["tconv"]
        self.started = False
        self.conversion = -1

    def advance(self, valid=True):
        """Runs to half a cycle past the end of the next conversion, where its code is on dout."""
        self.conversion += 1
        stop = self.tstart + (self.conversion + 1) * self.tconv + 0.5 * self.tclk
        self.session.command("delete all", f"stop when time > {stop:.6g}",
                             "resume" if self.started else self.tran)
        self.started = True
        names = ["dout_valid"] + [f"dout_bit{bit}" for bit in range(9, -1, -1)]
        reads = ["let last = length(time) - 1", "let dout_valid = v(valid)[last]"]
        reads += [f"let dout_bit{bit} = v(dout{bit})[last]" for bit in range(9, -1, -1)]
        values = self.session.values(*reads, "print " + " ".join(names), names=names)
        if (values["dout_valid"] > 0.5 * self.vdd) != valid:
            raise MeasurementError(f"valid is {'low' if valid else 'high'} after conversion {self.conversion}")
        return int("".join(str(int(values[f"dout_bit{bit}"] > 0.5 * self.vdd)) for bit in range(9, -1, -1)), 2)

    def finish(self):
        self.session.command("delete all", "resume", *self.after)


def main():
    corner = blocks.Corner.from_environment()
    folder, vdd, vref = corner.folder, corner.vdd, corner.vref
    path, control = deck(corner.header, corner.netlist, folder, {"nzero": SEARCH_CONVERSIONS, "trim": trim.CENTRE})
    searched = {}

    with Session(path, folder / "levels.log") as session:
        run = Run(session, ["set noaskquit"] + control, vdd)

        # discarded first conversion; its valid stays low
        run.advance(valid=False)

        # trim search, one zero-input conversion a trial
        def zero_input(code):
            if run.conversion >= SEARCH_CONVERSIONS:
                raise SimulationError(f"the search wants more than {SEARCH_CONVERSIONS} conversions")
            session.command(*trim_lines(code, vdd))
            value = run.advance()
            searched[run.conversion] = value
            print(f"zero_input_code_trim{code:02d} = {value}")
            return trim.histogram([value])

        code, _ = trim.search(zero_input, samples=1)
        print(f"trim_code = {code}")

        # the 16 levels at the trim found
        session.command(*trim_lines(code, vdd))
        run.finish()

    found = measure(folder / "convert.dat", vdd, vref)
    codes = found["codes"]
    for conversion, value in searched.items():
        if codes[conversion - 1] != value:
            raise MeasurementError(f"conversion {conversion} read {value} while paused and {codes[conversion - 1]} after")
    levels = codes[SEARCH_CONVERSIONS:]
    print(f"conversions = {len(levels)}")
    for index, value in enumerate(levels):
        print(f"code_{index:02d} = {value}")
    if len(levels) != 16:
        raise MeasurementError(f"{len(levels)} level codes, 16 expected")
    print(f"max_error_lsb = {max_error_lsb(dc_levels_v(), levels):.4g}")
    print(f"dac_settling_lsb = {found['dac_settling_lsb']:.4g}")

    # the model on the same levels and trim, noise off
    values, _ = blocks.model_parameters(corner, trim=code, trim_ends=False, noise=False)
    modelled = converter.convert(dc_levels_v(), converter.Parameters.from_dict(values), code)
    for index, value in enumerate(modelled):
        print(f"model_code_{index:02d} = {value}")
    print(f"model_gap_lsb = {model_gap(levels, modelled)}")
    return 0


def model_gap(measured, modelled):
    """Largest code difference between the transistors and the model on the same levels."""
    if len(measured) != len(modelled) or not len(measured):
        raise MeasurementError(f"{len(measured)} transistor codes against {len(modelled)} of the model")
    return int(max(abs(int(a) - int(b)) for a, b in zip(measured, modelled)))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, SimulationError, MeasurementError, trim.HistogramError,
            converter.ParameterError) as error:
        print(f"dc_levels: {error}", file=sys.stderr)
        sys.exit(1)
