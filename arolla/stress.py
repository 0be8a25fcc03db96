# ----------------------------------------------------------------------------
# stress.py  terminal and junction voltages of a cell's MOSFETs
# ----------------------------------------------------------------------------
"""Run after benches/tracking.sp: prints stress_v over the 1.8 V MOSFETs of arolla_bootstrap, stress_thick_v over
its 5 V MOSFETs and junction_v over all of them."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .transfer import MeasurementError

CELL = "arolla_bootstrap"
CELL_FILE = Path("cells/arolla_bootstrap.spice")
DECK = Path("benches/tracking.sp")
PATTERN = "stress_*.dat"
GROUND = ("0", "gnd")

# kit devices that are no MOSFET
PASSIVE = ("__cap_", "__res_", "__ind_")

# device families, each judged against its own rating
THIN = "thin"
THICK = "thick"
FAMILIES = {THIN: "01v8", THICK: "g5v0d10v5"}

PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))
JUNCTIONS = ("drain", "source")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    channel: str        # "n" or "p"
    family: str         # THIN or THICK


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str         # instance path, as xswitch_p.xmstart
    between: str        # as "gate-drain" or "drain-body"
    time: float
    run: str


def statements(text):
    """SPICE statements in lower case, continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.split(r";|\s\$", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MeasurementError("a continuation line opens the netlist")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def words(statement):
    """Names in a statement, parameters left out."""
    return [word for word in statement.split() if "=" not in word]


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None


def family(model):
    """THIN for a 1.8 V MOSFET, THICK for a 5 V one, None for any other model."""
    found = [name for name, tag in FAMILIES.items() if tag in model]
    return found[0] if len(found) == 1 else None


def read_cell(path, cell=CELL):
    """(ports, devices) of subcircuit cell. Each of its elements must be a kit passive or a MOSFET
    of one family with drain, gate, source and body, so that no device escapes the figures, and
    each family must hold a device."""
    lines = statements(read_text(path))
    starts = [i for i, line in enumerate(lines) if words(line)[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise MeasurementError(f"{path} defines {cell} {len(starts)} times")
    ports = words(lines[starts[0]])[2:]
    devices = []
    for line in lines[starts[0] + 1:]:
        element = words(line)
        if element[0] == ".ends":
            break
        if element[0].startswith("."):
            raise MeasurementError(f"{cell} in {path} holds a {element[0]} line")
        if element[0][0] in "rcl" or element[0][0] == "x" and any(tag in element[-1] for tag in PASSIVE):
            continue
        model = element[-1]
        channel = "n" if "nfet" in model else "p" if "pfet" in model else None
        if element[0][0] not in "xm" or len(element) != 6 or channel is None:
            raise MeasurementError(f"{cell} in {path}: {element[0]} is neither a kit passive nor a "
                                   "MOSFET with drain, gate, source and body")
        if family(model) is None:
            raise MeasurementError(f"{cell} in {path}: {element[0]} ({model}) is neither a 1.8 V nor a 5 V MOSFET")
        devices.append(Device(element[0], *element[1:5], channel, family(model)))
    else:
        raise MeasurementError(f"{cell} in {path} has no .ends")
    for name, tag in FAMILIES.items():
        if not any(device.family == name for device in devices):
            raise MeasurementError(f"{cell} in {path} holds no {tag} MOSFET")
    return ports, devices


def read_instances(path, cell=CELL):
    """{instance: [node of each port]} for every instance of cell at the top of a deck."""
    instances, depth = {}, 0
    for line in statements(read_text(path))[1:]:        # a deck's first line is its title
        element = words(line)
        if element[0] == ".subckt":
            depth += 1
        elif element[0] == ".ends":
            depth -= 1
        elif depth == 0 and element[0].startswith("x") and element[-1] == cell:
            instances[element[0]] = element[1:-1]
    if not instances:
        raise MeasurementError(f"{path} has no instance of {cell}")
    return instances


def read_runs(paths):
    """[(file name, time, {node: voltage})] from wrdata files written with wr_singlescale and
    wr_vecnames, one a run."""
    runs = []
    for path in paths:
        try:
            rows = [line.split() for line in read_text(path).split("\n") if line.strip()]
            names = [name.lower() for name in rows[0]] if rows else []
            if not names or names[0] != "time" or len(set(names)) != len(names):
                raise ValueError("its first line must name time and then each vector once")
            if any(len(row) != len(names) for row in rows[1:]):
                raise ValueError(f"every line must hold {len(names)} values")
            table = np.array(rows[1:], dtype=float)
        except ValueError as error:
            raise MeasurementError(f"can't read {path}: {error}") from None
        if len(table) < 2 or not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
            raise MeasurementError(f"{path} holds too few, non-finite or unordered samples")
        waves = {name[2:-1] if name.startswith("v(") else name: table[:, i] for i, name in enumerate(names)}
        runs.append((Path(path).name, table[:, 0], waves))
    if not runs:
        raise MeasurementError("no node voltages to read")
    return runs


def terminals(device, instance, nodes, ports, waves, length):
    """{terminal: voltage} of one device in one instance."""
    found = {}
    for terminal in ("drain", "gate", "source", "body"):
        node = getattr(device, terminal)
        net = nodes[ports.index(node)] if node in ports else f"{instance}.{node}"
        if net in GROUND:
            found[terminal] = np.zeros(length)
        elif net in waves:
            found[terminal] = waves[net]
        else:
            raise MeasurementError(f"{instance}.{device.name}: no voltage of its {terminal} ({net}) was written")
    return found


def device_worst(ports, devices, instances, runs):
    """[(device, pair Worst, junction Worst)] for each device of each instance, over every run. A
    junction's reverse bias is drain or source above the body for n channel, below it for p channel."""
    found = []
    for instance, nodes in instances.items():
        if len(nodes) != len(ports):
            raise MeasurementError(f"{instance} has {len(nodes)} nodes against {len(ports)} ports")
        for device in devices:
            pair = junction = None
            for run, time, waves in runs:
                volts = terminals(device, instance, nodes, ports, waves, len(time))
                sign = 1 if device.channel == "n" else -1
                candidates = ([("pair", np.abs(volts[a] - volts[b]), f"{a}-{b}") for a, b in PAIRS]
                              + [("junction", sign * (volts[t] - volts["body"]), f"{t}-body") for t in JUNCTIONS])
                for kind, wave, between in candidates:
                    k = int(np.argmax(wave))
                    entry = Worst(float(wave[k]), f"{instance}.{device.name}", between, float(time[k]), run)
                    if kind == "pair" and (pair is None or entry.volts > pair.volts):
                        pair = entry
                    if kind == "junction" and (junction is None or entry.volts > junction.volts):
                        junction = entry
            found.append((device, pair, junction))
    return found


def worst(ports, devices, instances, runs):
    """({family: largest |Vgs|, |Vgd| or |Vds| over its devices}, largest junction reverse bias), each a Worst."""
    found = device_worst(ports, devices, instances, runs)
    pairs = {}
    for name in FAMILIES:
        entries = [pair for device, pair, _ in found if device.family == name]
        if not entries:
            raise MeasurementError(f"no {FAMILIES[name]} MOSFET to measure")
        pairs[name] = max(entries, key=lambda entry: entry.volts)
    return pairs, max((junction for _, _, junction in found), key=lambda entry: entry.volts)


def report(cell_file, deck, paths, cell=CELL, table=False):
    ports, devices = read_cell(cell_file, cell)
    instances, runs = read_instances(deck, cell), read_runs(paths)
    pairs, junction = worst(ports, devices, instances, runs)
    lines = [f"stress_v = {pairs[THIN].volts:.4g}",
             f"stress_thick_v = {pairs[THICK].volts:.4g}",
             f"junction_v = {junction.volts:.4g}"]
    for label, entry in (("worst 1.8 V pair", pairs[THIN]), ("worst 5 V pair", pairs[THICK]),
                         ("worst junction", junction)):
        lines.append(f"{label}: {entry.device} {entry.between}, {entry.volts:.3f} V at {entry.time * 1e9:.2f} ns "
                     f"({entry.run})")
    if table:
        for device, pair, _ in sorted(device_worst(ports, devices, instances, runs), key=lambda item: -item[1].volts):
            lines.append(f"  {pair.device:28s} {FAMILIES[device.family]:9s} {pair.volts:6.3f} V {pair.between:13s} "
                         f"{pair.time * 1e9:8.2f} ns")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell-file", type=Path, default=CELL_FILE)
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--folder", type=Path, help="where the deck wrote its data, $SIGNOFF_DIR by default")
    parser.add_argument("--table", action="store_true", help="list every device's largest pair voltage")
    options = parser.parse_args(arguments)
    try:
        folder = options.folder or Path(os.environ["SIGNOFF_DIR"])
        lines = report(options.cell_file, options.deck, sorted(folder.glob(PATTERN)), table=options.table)
    except KeyError:
        print("stress: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
