# ----------------------------------------------------------------------------
# session.py  one ngspice process driven over its pipes
# ----------------------------------------------------------------------------
"""An interactive ngspice run that a bench steers command by command.

A trim search needs the result of one simulation before it can choose the next. Keeping one
process for the whole search loads the circuit once and lets a transient pause and resume
with changed sources, instead of starting over from reset for every trial.
"""

import re
import subprocess
from pathlib import Path

from .transfer import MeasurementError

MARK = "@@arolla_session_done@@"
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command"
                    r"|is not available|syntax error|no such vector|could not find|unknown subckt")
NUMBER = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    """ngspice refused a command, failed a simulation or ended."""


def parse_values(text, names):
    """Values printed as 'name = number'; every name must appear exactly once, as a number."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing or garbled: " + ", ".join(missing))
    return found


class Session:
    """ngspice -p on one deck. Every command's output is checked and kept in a log."""

    def __init__(self, deck, log):
        deck = Path(deck)
        if not deck.is_file():
            raise SimulationError(f"no deck {deck}")
        self.log = open(log, "w")
        # unbuffered, so that the mark follows the output of the command before it
        self.process = subprocess.Popen(["stdbuf", "-o0", "-e0", "ngspice", "-p", deck.name], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.command()

    def command(self, *lines):
        """Runs the lines in order and returns what they printed; raises on any failure."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has ended with {self.process.returncode}")
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines) + f"echo {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice closed its input") from None
        printed = []
        for line in self.process.stdout:
            if line.strip() == MARK:
                break
            printed.append(line)
        else:
            raise SimulationError(f"ngspice ended during: {'; '.join(lines)}")
        text = "".join(printed)
        self.log.write(text)
        self.log.flush()
        failure = FAILED.search(text)
        if failure:
            start = text.rfind("\n", 0, failure.start()) + 1
            raise SimulationError(f"ngspice failed: {text[start:text.find(chr(10), failure.end())].strip()}")
        return text

    def values(self, *lines, names):
        """Runs the lines and reads the named values that they print."""
        return parse_values(self.command(*lines), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
