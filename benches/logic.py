#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  SAR logic testbenches in Icarus
# ----------------------------------------------------------------------------
"""Command bench. Compiles and runs the self-checking bench and the reset test of the SAR logic.

Each testbench ends by printing its counts as "name = integer". Their logs stay in the run
folder, and this script prints only the counts, under names of its own.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl/arolla_sar_top.v", ROOT / "rtl/arolla_sar.sv"]
SHOWN_FAILURES = 10

# testbench, its counts, and the names printed for them
BENCHES = {
    "arolla_sar_tb": {"failures": "failures", "checks": "checks", "conversions": "conversions"},
    "arolla_sar_reset_tb": {"unknown_outputs": "unknown_outputs", "checks": "reset_checks"},
}


class BenchError(Exception):
    pass


def parse_counts(text, names):
    """Counts printed once each as 'name = integer'. Every name is required, and checks must be above 0."""
    counts = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
        if len(lines) != 1:
            raise BenchError(f"'{name} = ...' printed {len(lines)} times, expected once")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{name} = {value}' is not a count")
        counts[name] = int(value)
    if counts.get("checks", 1) == 0:
        raise BenchError("the testbench made no checks")
    return counts


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {log}\n{text[-2000:]}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for bench, names in BENCHES.items():
            binary = folder / f"{bench}.vvp"
            run(["iverilog", "-g2012", "-I", str(ROOT / "benches/logic"), "-o", str(binary),
                 str(ROOT / f"benches/logic/{bench}.sv"),
                 *map(str, RTL)], folder / f"{bench}.compile.log")
            text = run(["vvp", "-n", str(binary)], folder / f"{bench}.log")
            counts = parse_counts(text, names)
            for line in [line for line in text.splitlines() if line.startswith(("failed:", "unknown:"))][:SHOWN_FAILURES]:
                print(f"{bench}: {line}", file=sys.stderr)
            figures.update({printed: counts[name] for name, printed in names.items()})
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
