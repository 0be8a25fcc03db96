#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cell_energy.py  kit cell energy a clock cycle, three views
# ----------------------------------------------------------------------------
"""Energy a clock cycle of a few kit cells from the Liberty, the schematic SPICE and the extracted layout.

python3 design/cell_energy.py OUT

OUT holds the decks, the extraction and the waveforms; the table goes to stdout and OUT/table.rst.
Exits 1 when a simulation, the extraction or a reading fails.
"""

import argparse
import os
import re
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARY = KIT / "libs.ref/sky130_fd_sc_hd"
LIBERTY = LIBRARY / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = LIBRARY / "spice/sky130_fd_sc_hd.spice"
CELL_GDS = LIBRARY / "gds/sky130_fd_sc_hd.gds"
MODELS = KIT / "libs.tech/combined/sky130.lib.spice"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"

VDD = 1.8
TEMP = 27
FREQUENCY = 28e6
PERIOD = 1 / FREQUENCY
SETTLE_CYCLES = 3
CYCLES = 10
STEP = 10e-12                  # fixed step limit; 2 ps moved no total by 0.3 fJ
SOURCE_EDGE = 100e-12          # ideal edge into the buffer
DRIVER = "sky130_fd_sc_hd__clkbuf_1"
LOAD_PF = 0.0034               # about two cell inputs and a short wire
SLEW_NS = 0.03                 # representative Liberty slew, among the bench's own edges
THRESHOLDS = (0.2, 0.8)        # Liberty slew thresholds
TIMEOUT = 600

LAYOUT_SUFFIX = "__layout"


class EnergyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    cell: str
    toggled: str
    output: str
    held: dict = field(default_factory=dict)
    output_toggles: bool = False


CASES = (
    Case("dfxtp_1, D low", "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", {"D": 0}),
    Case("and2_1, B low", "sky130_fd_sc_hd__and2_1", "A", "X", {"B": 0}),
    Case("and2_1, B high", "sky130_fd_sc_hd__and2_1", "A", "X", {"B": 1}, output_toggles=True),
    Case("dlclkp_1, GATE low", "sky130_fd_sc_hd__dlclkp_1", "CLK", "GCLK", {"GATE": 0}),
)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------
TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([^\s(){}:;,"]+)|([(){}:;,]))')


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise EnergyError(f"{len(found)} {kind} groups named {name} in {self.kind} {self.args}")
        return found[0]

    def number(self, name):
        try:
            return float(self.attributes[name])
        except (KeyError, ValueError):
            raise EnergyError(f"no numeric {name} in {self.kind} {self.args}") from None


def tokens(text):
    text = re.sub(r"\\\s*\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise EnergyError(f"unreadable Liberty text near '{text[position:position + 40]}'")
            break
        string, word, mark = match.groups()
        if string is not None:
            found.append(("value", string[1:-1]))
        elif word is not None:
            found.append(("value", word))
        elif mark is not None:
            found.append((mark, mark))
        position = match.end()
    return found


def parse_group(items, start):
    """One group from its name at items[start]; returns the group and the index after its brace."""
    def expect(index, mark):
        if index >= len(items) or items[index][0] != mark:
            seen = items[index][1] if index < len(items) else "the end"
            raise EnergyError(f"Liberty syntax: '{mark}' expected, found '{seen}'")

    kind, args, index = items[start][1], [], start + 1
    expect(index, "(")
    index += 1
    while index < len(items) and items[index][0] != ")":
        if items[index][0] == "value":
            args.append(items[index][1])
        elif items[index][0] != ",":
            raise EnergyError(f"Liberty syntax: '{items[index][1]}' in the arguments of {kind}")
        index += 1
    if index >= len(items):
        raise EnergyError(f"Liberty syntax: unclosed arguments of {kind}")
    index += 1
    group = Group(kind, args)
    if index < len(items) and items[index][0] == ";":
        return group, index + 1
    expect(index, "{")
    index += 1

    while True:
        if index >= len(items):
            raise EnergyError(f"Liberty syntax: unclosed group {kind} {args}")
        mark, name = items[index]
        if mark == "}":
            return group, index + 1
        if mark != "value" or index + 1 >= len(items):
            raise EnergyError(f"Liberty syntax: '{name}' in group {kind} {args}")
        if items[index + 1][0] == ":":
            expect(index + 2, "value")
            group.attributes[name] = items[index + 2][1]
            expect(index + 3, ";")
            index += 4
        elif items[index + 1][0] == "(":
            child, index = parse_group(items, index)
            if child.attributes or child.groups or items[index - 1][0] == "}":
                group.groups.append(child)
            else:
                group.complex.setdefault(name, []).append(child.args)
        else:
            raise EnergyError(f"Liberty syntax: '{items[index + 1][1]}' after {name}")


def parse(text):
    items = tokens(text)
    if not items:
        raise EnergyError("empty Liberty text")
    group, index = parse_group(items, 0)
    if index != len(items):
        raise EnergyError(f"Liberty syntax: text after group {group.kind}")
    return group


def closing_brace(text, start):
    depth = 0
    for match in re.finditer(r"[{}]", text[start:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return start + match.end()
    raise EnergyError("unbalanced braces in the Liberty")


@dataclass
class Liberty:
    header: Group
    cells: dict
    energy_unit: float         # joules a table unit
    capacitance_unit: float    # farads a pin unit
    time_unit: float           # seconds a slew unit
    leakage_unit: float        # watts a leakage unit


def read_liberty(path, names):
    """Library header and the named cells only; the whole kit file is too large to parse."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no Liberty {path}")
    text = path.read_text(errors="replace")
    if text.count("{") != text.count("}"):
        raise EnergyError(f"unbalanced braces in {path}; the file may be cut short")
    first = re.search(r"\bcell\s*\(", text)
    if not first:
        raise EnergyError(f"no cell in {path}")
    header = parse(text[:first.start()] + "}")
    if header.kind != "library":
        raise EnergyError(f"{path} is not a Liberty library")

    cells = {}
    for name in names:
        match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not match:
            raise EnergyError(f"no cell {name} in {path}")
        cells[name] = parse(text[match.start():closing_brace(text, match.end() - 1)])

    capacitance = header.complex.get("capacitive_load_unit", [[]])[0]
    if len(capacitance) != 2 or capacitance[1].lower() not in ("pf", "ff"):
        raise EnergyError(f"unknown capacitive_load_unit {capacitance} in {path}")
    farads = float(capacitance[0]) * {"pf": 1e-12, "ff": 1e-15}[capacitance[1].lower()]
    volts = unit_value(header, "voltage_unit", {"V": 1.0, "mV": 1e-3})
    seconds = unit_value(header, "time_unit", {"ns": 1e-9, "ps": 1e-12})
    watts = unit_value(header, "leakage_power_unit", {"W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12})
    return Liberty(header, cells, farads * volts ** 2, farads, seconds, watts)


def unit_value(header, name, scales):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(\w+)", header.attributes.get(name, ""))
    if not match or match[2] not in scales:
        raise EnergyError(f"unknown {name} '{header.attributes.get(name, '')}'")
    return float(match[1]) * scales[match[2]]


def floats(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise EnergyError(f"unreadable Liberty numbers '{text[:40]}'") from None


def interpolate(index, values, x):
    """Linear between the table's points; outside them is an error."""
    if len(index) != len(values) or len(index) < 2:
        raise EnergyError(f"table of {len(values)} values on an index of {len(index)}")
    if not index[0] <= x <= index[-1]:
        raise EnergyError(f"{x:g} outside the table's index {index[0]:g} to {index[-1]:g}")
    return float(np.interp(x, index, values))


def table_value(liberty, table, slew_ns, load_pf=None):
    """One rise_power or fall_power table at a slew and, for an output, a load; in the table's unit."""
    slew = slew_ns * 1e-9 / liberty.time_unit
    load = None if load_pf is None else load_pf * 1e-12 / liberty.capacitance_unit
    template = liberty.header.child("power_lut_template", table.args[0]) if table.args else None
    if template is None:
        raise EnergyError(f"{table.kind} has no template")
    variables = [template.attributes.get(f"variable_{n}") for n in (1, 2)]
    index_1 = floats(table.complex.get("index_1", template.complex.get("index_1", [[""]]))[0][0])
    rows = [floats(row) for row in table.complex.get("values", [[]])[0]]
    if variables[0] != "input_transition_time":
        raise EnergyError(f"template {table.args[0]} indexes {variables[0]}, not input_transition_time")

    if variables[1] is None:
        if load is not None or len(rows) != 1:
            raise EnergyError(f"{table.kind} is not a table of slew alone")
        return interpolate(index_1, rows[0], slew)
    if variables[1] != "total_output_net_capacitance" or load is None:
        raise EnergyError(f"template {table.args[0]} indexes {variables[1]}, not total_output_net_capacitance")
    index_2 = floats(table.complex.get("index_2", template.complex.get("index_2", [[""]]))[0][0])
    if len(rows) != len(index_1):
        raise EnergyError(f"{table.kind} has {len(rows)} rows for {len(index_1)} slews")
    return interpolate(index_1, [interpolate(index_2, row, load) for row in rows], slew)


def internal_power(pin, related=None):
    groups = [group for group in pin.children("internal_power")
              if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise EnergyError(f"{len(groups)} internal_power groups on pin {pin.args} from {related or 'itself'}")
    if "when" in groups[0].attributes:
        raise EnergyError(f"internal_power on pin {pin.args} depends on state {groups[0].attributes['when']}")
    return groups[0]


def rise_and_fall(liberty, power, slew_ns, load_pf=None):
    return sum(table_value(liberty, power.child(kind), slew_ns, load_pf) for kind in ("rise_power", "fall_power"))


def liberty_energy(liberty, case, slew_ns=SLEW_NS, load_pf=LOAD_PF, vdd=VDD, period=PERIOD):
    """Cell supply and input drive energies a cycle (J).

    Supply: the toggled pin's rise and fall internal energies, the output's rise and fall internal
    energies from that pin and the load's C V2 where the output toggles, and the cell's leakage.
    Input drive: the toggled pin's capacitance times V2, which the Liberty leaves to the driver.
    """
    cell = liberty.cells.get(case.cell)
    if cell is None:
        raise EnergyError(f"no cell {case.cell} read")
    pin = cell.child("pin", case.toggled)
    supply = rise_and_fall(liberty, internal_power(pin), slew_ns) * liberty.energy_unit
    if case.output_toggles:
        output = cell.child("pin", case.output)
        supply += rise_and_fall(liberty, internal_power(output, case.toggled), slew_ns, load_pf) * liberty.energy_unit
        supply += load_pf * 1e-12 * vdd ** 2
    supply += cell.number("cell_leakage_power") * liberty.leakage_unit * period
    drive = pin.number("capacitance") * liberty.capacitance_unit * vdd ** 2
    return supply, drive


# ----------------------------------------------------------------------------
# Layout extraction
# ----------------------------------------------------------------------------
def extract(cells, work):
    """Magic extraction of each cell's kit drawing: devices with junctions, coupling C, no R."""
    work.mkdir(parents=True, exist_ok=True)
    script = ["gds readonly true", f"gds read {CELL_GDS}"]
    for cell in cells:
        script += [f"load {cell}", "select top cell", "extract path .", "extract all",
                   "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {cell}.spice"]
    script.append("quit -noprompt")
    (work / "extract.tcl").write_text("\n".join(script) + "\n")
    for cell in cells:
        (work / f"{cell}.spice").unlink(missing_ok=True)

    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                         cwd=work, capture_output=True, text=True, timeout=TIMEOUT)
    (work / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise EnergyError(f"magic exited {run.returncode}; see {work / 'magic.log'}")

    netlist, schematic = [], CELL_SPICE.read_text()
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file():
            raise EnergyError(f"magic wrote no {path.name}; see {work / 'magic.log'}")
        text = path.read_text()
        if devices(text, cell) != devices(schematic, cell):
            raise EnergyError(f"extracted {cell} has {devices(text, cell)} devices, the schematic "
                              f"{devices(schematic, cell)}")
        netlist.append(re.sub(rf"^(\.subckt\s+{cell})\b", rf"\g<1>{LAYOUT_SUFFIX}", text, flags=re.M | re.I))
    path = work / "layout.spice"
    path.write_text("\n".join(netlist))
    return path


def subckt_body(text, cell):
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise EnergyError(f"no subcircuit {cell}")
    return match[1]


def ports(text, cell):
    return subckt_body(text, cell).splitlines()[0].split()


def devices(text, cell):
    return sum(line[:1].lower() == "x" for line in subckt_body(text, cell).splitlines())


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def instance(name, cell, order, nodes):
    missing = [port for port in order if port not in nodes]
    if missing:
        raise EnergyError(f"{cell} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} " + " ".join(nodes[port] for port in order) + f" {cell}"


def deck(cases, view, netlist, out):
    """One bench per case: the cell on its own supply, its toggled pin driven by a kit buffer whose
    supply is compared with an unloaded twin's."""
    text = CELL_SPICE.read_text() if view == "schematic" else Path(netlist).read_text()
    suffix = "" if view == "schematic" else LAYOUT_SUFFIX
    lines = [f"{view} cell energy", f".lib {MODELS} tt", f".include {CELL_SPICE}"]
    if view != "schematic":
        lines.append(f".include {netlist}")
    # gear, because trapezoidal integration rings on supply currents
    width = PERIOD / 2 - SOURCE_EDGE
    lines += [f".temp {TEMP}", ".option method=gear",
              f"vin in 0 pulse(0 {VDD} 1n {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {width:.6g} {PERIOD:.6g})"]

    saves = []
    for number, case in enumerate(cases):
        supply, driver, twin = f"vs{number}", f"vd{number}", f"vt{number}"
        pin, out_node = f"p{number}", f"o{number}"
        lines += [f"* {case.name}",
                  f"{supply} s{number} 0 {VDD}", f"{driver} d{number} 0 {VDD}", f"{twin} t{number} 0 {VDD}",
                  f"xd{number} in 0 0 d{number} d{number} {pin} {DRIVER}",
                  f"xt{number} in 0 0 t{number} t{number} n{number} {DRIVER}"]
        nodes = {"VGND": "0", "VNB": "0", "VPWR": f"s{number}", "VPB": f"s{number}",
                 case.toggled: pin, case.output: out_node}
        nodes |= {port: (f"s{number}" if level else "0") for port, level in case.held.items()}
        lines += [instance(f"xc{number}", case.cell + suffix, ports(text, case.cell + suffix), nodes),
                  f"cl{number} {out_node} 0 {LOAD_PF}p"]
        saves += [f"i({supply})", f"i({driver})", f"i({twin})", f"v({pin})", f"v({out_node})"]

    stop = (SETTLE_CYCLES + CYCLES) * PERIOD
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
              f"wrdata {out} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(cases, view, netlist, work):
    work.mkdir(parents=True, exist_ok=True)
    # kit start-up settings
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    out = work / "waves.txt"
    out.unlink(missing_ok=True)
    (work / "bench.sp").write_text(deck(cases, view, netlist, out))
    with open(work / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "bench.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return process, out


def finish(process, out, view):
    try:
        code = process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise EnergyError(f"ngspice on the {view} timed out") from None
    log = out.parent / "ngspice.log"
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error|fatal|aborted|timestep too small", text, flags=re.M | re.I):
        raise EnergyError(f"ngspice on the {view} failed (exit {code}); see {log}")
    return read_waves(out, 1 + 5 * len(CASES))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def read_waves(path, columns):
    """wrdata table with one scale column; returns the columns as arrays."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or len(lines[0].split()) != columns:
        raise EnergyError(f"{path} has no header of {columns} columns")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise EnergyError(f"unreadable number in {path}") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise EnergyError(f"{path} has rows not of {columns} finite numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise EnergyError(f"time does not rise in {path}")
    return data.T


def supply_energy(time, current, volts, start, stop):
    """Energy a source of volts delivers from start to stop (J), by trapezoids.

    ngspice's source current flows into its positive node, so a source delivering power reads negative.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise EnergyError(f"window {start:g} to {stop:g} s outside the run of {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return -volts * float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def crossings(time, voltage, level, rising):
    above = voltage >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    return time[edges] + (level - voltage[edges]) * (time[edges + 1] - time[edges]) / (voltage[edges + 1] - voltage[edges])


def slews(time, voltage, vdd=VDD, thresholds=THRESHOLDS):
    """Mean rise and fall times between the Liberty's thresholds (s)."""
    low, high = (fraction * vdd for fraction in thresholds)
    found = []
    for rising, first, second in ((True, low, high), (False, high, low)):
        begins, ends = crossings(time, voltage, first, rising), crossings(time, voltage, second, rising)
        pairs = [end - begins[begins < end][-1] for end in ends if np.any(begins < end)]
        if not pairs:
            raise EnergyError(f"no {'rising' if rising else 'falling'} edge")
        found.append(float(np.mean(pairs)))
    return tuple(found)


@dataclass
class Result:
    supply: float
    drive: float
    slew_ns: float = float("nan")

    @property
    def total(self):
        return self.supply + self.drive


def measure(waves, cases):
    time, start, stop = waves[0], SETTLE_CYCLES * PERIOD, (SETTLE_CYCLES + CYCLES) * PERIOD
    window = (time >= start) & (time <= stop)
    results = {}
    for number, case in enumerate(cases):
        supply, driver, twin, pin, out = waves[1 + 5 * number:6 + 5 * number]
        energy = [supply_energy(time, current, VDD, start, stop) / CYCLES for current in (supply, driver, twin)]
        toggles = len(crossings(time[window], out[window], VDD / 2, True)) + \
            len(crossings(time[window], out[window], VDD / 2, False))
        if toggles != (2 * CYCLES if case.output_toggles else 0):
            raise EnergyError(f"{case.name}: output {case.output} toggled {toggles} times in {CYCLES} cycles")
        rise, fall = slews(time[window], pin[window])
        results[case.name] = Result(energy[0], energy[1] - energy[2], (rise + fall) / 2 * 1e9)
    return results


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def simple_table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *map(text, lines), rule])


def table(cases, views):
    lines = []
    for case in cases:
        for view, results in views.items():
            result = results[case.name]
            slew = "" if np.isnan(result.slew_ns) else f"{result.slew_ns:.3f}"
            lines.append([case.name, view, f"{result.supply * 1e15:.1f}", f"{result.drive * 1e15:.1f}",
                          f"{result.total * 1e15:.1f}", f"{result.total * FREQUENCY * 1e6:.3f}", slew])
    return simple_table(["Cell", "View", "Cell supply (fJ)", "Input drive (fJ)", "Energy (fJ)",
                         f"At {FREQUENCY / 1e6:g} MHz (uW)", "Slew (ns)"], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    args = parser.parse_args(argv)
    out, began = Path(args.out).resolve(), time.monotonic()
    cells = list(dict.fromkeys(case.cell for case in CASES))

    running = []
    try:
        for path in (LIBERTY, CELL_SPICE, CELL_GDS, MODELS, MAGICRC):
            if not path.is_file():
                raise EnergyError(f"no kit file {path}")
        schematic = start(CASES, "schematic", None, out / "schematic")
        running.append(schematic[0])
        netlist = extract(cells, out / "layout")
        layout = start(CASES, "layout", netlist, out / "layout")
        running.append(layout[0])

        liberty = read_liberty(LIBERTY, cells)
        views = {"Liberty": {case.name: Result(*liberty_energy(liberty, case)) for case in CASES}}
        views["schematic"] = measure(finish(*schematic, "schematic"), CASES)
        views["layout"] = measure(finish(*layout, "layout"), CASES)
    except (EnergyError, OSError, subprocess.SubprocessError) as error:
        print(f"cell_energy: {error}", file=sys.stderr)
        return 1
    finally:
        for process in running:
            if process.poll() is None:
                process.kill()
                process.wait()

    notes = (f"In the Liberty rows the cell supply sums the toggled pin's rise and fall internal energies at "
             f"{SLEW_NS:g} ns, the output's rise and fall internal energies from that pin with the load's C V2 "
             f"where the output toggles, and the cell's leakage. Their input drive is the pin capacitance times "
             f"V2. In the simulated rows the cell supply is the energy from the cell's own source, and the input "
             f"drive is the buffer's less that of an unloaded twin, averaged over {CYCLES} cycles after "
             f"{SETTLE_CYCLES} cycles of settling.")
    text = "\n\n".join([
        f"Energy a cycle at tt, {VDD:g} V, {TEMP} C and {FREQUENCY / 1e6:g} MHz, with the toggled pin driven by "
        f"{DRIVER} and the output loaded with {LOAD_PF * 1e3:g} fF.",
        table(CASES, views),
        textwrap.fill(notes, 110),
        f"Run time {time.monotonic() - began:.0f} s.",
    ]) + "\n"
    (out / "table.rst").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
