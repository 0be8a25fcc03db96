# ----------------------------------------------------------------------------
# logic_power.py  SAR logic power from simulated switching activity
# ----------------------------------------------------------------------------
"""Power of the routed SAR logic at the typical corner, from a gate-level run's VCD.

measure(results, work) runs benches/logic/arolla_sar_gate_tb.sv in Icarus on the flow's
final netlist with the kit's functional cell models, checks its codes, clock period and
dump window, and has OpenSTA (openroad) report power from that VCD on the routed database
and parasitics. results is the flow's work folder (build/flow); work takes the run's files.

OpenSTA gives every instance the switching power of the net that it drives, so a net
driven by an input port counts nowhere. Those nets are added here from their routed and
pin capacitance and the VCD's toggle rate: clk's into the clock tree, the others into
the rest.
"""

import hashlib
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd", "arolla_sar", "base")
BENCH = ROOT / "benches" / "logic" / "arolla_sar_gate_tb.sv"
SDC = ROOT / "flow" / "arolla_sar.sdc"
CONFIG = ROOT / "flow" / "config.mk"
TOP = "arolla_sar_gate_tb"
INSTANCE = "dut"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")

# sources of a flow run, hashed by flow/run.sh
SOURCES = ("rtl/arolla_sar.sv", "flow/config.mk", "flow/arolla_sar.sdc", "flow/report.tcl", "flow/cts_post.tcl")
STAMP = "sources.sha256"

MIN_CONVERSIONS = 20
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
BENCH_COUNTS = ("cycles_per_conversion", "dump_start_ps", "dump_stop_ps", "conversions", "codes",
                "wrong_codes", "unknown_outputs")
SHOWN_LINES = 10

# OpenSTA prints six digits; a density of 1e3 /s is under one toggle in the dump
DENSITY_REL = 1e-3
DENSITY_ABS = 1e3
DUTY_ABS = 2e-3
PERIOD_TOLERANCE_S = 0.5e-12
SUM_REL = 1e-4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

STA_SCRIPT = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
read_vcd -scope {scope} {{{vcd}}}
report_power -digits 6 > {{{work}/power.rpt}}

# activity of every port and pin, as the power uses it
set file [open {{{work}/activity.rpt}} w]
foreach port [get_ports *] {{
  if {{[get_property $port direction] ni {{power ground}}}} {{
    puts $file "port [get_full_name $port] [get_property $port activity]"
  }}
}}
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] ni {{power ground}}}} {{
    puts $file "pin [get_full_name $pin] [get_property $pin activity]"
  }}
}}
close $file

# nets of the input ports
set file [open {{{work}/ports.rpt}} w]
foreach clock [all_clocks] {{
  foreach source [get_property $clock sources] {{
    puts $file "clock [get_full_name $source]"
  }}
}}
close $file
foreach port [all_inputs] {{
  report_net -digits 6 [get_full_name $port] >> {{{work}/ports.rpt}}
}}
"""


class LogicPowerError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise LogicPowerError(f"{path} is missing")
    return path.read_text()


def sha256(path):
    path = Path(path)
    if not path.is_file():
        raise LogicPowerError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def check_sources(flow, root=ROOT):
    """The flow folder was built by flow/run.sh from the sources now in root."""
    flow = Path(flow)
    stamp = flow / STAMP
    if not stamp.is_file():
        raise LogicPowerError(f"{flow} holds no finished flow run ({STAMP} is missing); run `make flow`")
    listed = {}
    for line in stamp.read_text().splitlines():
        match = re.fullmatch(r"([0-9a-f]{64}) [ *](\S+)", line)
        if not match:
            raise LogicPowerError(f"{stamp}: '{line}' is not 'sha256  path'")
        listed[match[2]] = match[1]
    if sorted(listed) != sorted(SOURCES):
        raise LogicPowerError(f"{stamp} lists {', '.join(sorted(listed)) or 'nothing'}, "
                              f"not {', '.join(sorted(SOURCES))}; run `make flow`")
    changed = [name for name in SOURCES if sha256(Path(root) / name) != listed[name]]
    if changed:
        raise LogicPowerError(f"{flow} was built from other sources ({', '.join(changed)} changed "
                              "since); run `make flow`")


def results_folder(flow):
    return Path(flow) / "results" / DESIGN


def sdc_period_ns(text):
    """The clock period of the SDC's 'set period' line."""
    values = re.findall(rf"(?m)^\s*set\s+period\s+({NUMBER})\s*(?:;.*)?$", text)
    if len(values) != 1:
        raise LogicPowerError(f"the SDC sets period {len(values)} times, expected once")
    if not re.search(r"(?m)^\s*create_clock\b.*-period\s+\$period\b", text):
        raise LogicPowerError("the SDC's create_clock does not use $period")
    return float(values[0])


def make_value(text, name, known):
    """A variable of config.mk, with $(NAME) expanded from known and the environment."""
    values = re.findall(rf"(?m)^(?:export\s+)?{name}\s*:?=\s*(.*?)\s*$", text)
    if len(values) != 1:
        raise LogicPowerError(f"flow/config.mk sets {name} {len(values)} times, expected once")

    def expand(match):
        if match[1] in known:
            return known[match[1]]
        if match[1] in os.environ:
            return os.environ[match[1]]
        raise LogicPowerError(f"flow/config.mk: $({match[1]}) in {name} is unknown")

    return re.sub(r"\$\((\w+)\)", expand, values[0])


def typical_liberty(text):
    """The files of TYP_LIB_FILES in flow/config.mk."""
    known = {"LIB_DIR": make_value(text, "LIB_DIR", {})}
    files = make_value(text, "TYP_LIB_FILES", known).split()
    if not files:
        raise LogicPowerError("flow/config.mk's TYP_LIB_FILES is empty")
    return [Path(name) for name in files]


def supply_voltage(path):
    """VPWR of a Liberty file's voltage map."""
    with open(path) as stream:
        head = "".join(line for _, line in zip(range(400), stream))
    values = re.findall(rf'voltage_map\s*\(\s*"?VPWR"?\s*,\s*({NUMBER})\s*\)', head)
    if len(values) != 1:
        raise LogicPowerError(f"{path} maps VPWR {len(values)} times in its header")
    return float(values[0])


# ----------------------------------------------------------------------------
# Gate-level run
# ----------------------------------------------------------------------------
def run(command, log, cwd):
    with open(log, "w") as stream:
        done = subprocess.run([str(part) for part in command], cwd=cwd, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if done.returncode:
        tail = "".join(text.splitlines(keepends=True)[-20:])
        raise LogicPowerError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}\n{tail}")
    return text


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise LogicPowerError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [folder / name for name in KIT_MODELS]
    for model in models:
        if not model.is_file():
            raise LogicPowerError(f"{model} is missing")
    return models


def simulate(netlists, work, defines=("FUNCTIONAL", "UNIT_DELAY=#1")):
    """Compiles and runs the gate-level bench; returns its log and the VCD's path."""
    work = Path(work)
    binary, vcd = work / "gate.vvp", work / "gate.vcd"
    for path in [BENCH, *netlists]:
        if not Path(path).is_file():
            raise LogicPowerError(f"{path} is missing")
    vcd.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", BENCH.parent, *(f"-D{define}" for define in defines), "-o", binary, BENCH,
         *netlists],
        work / "gate.compile.log", work)
    text = run(["vvp", "-n", binary, f"+vcd={vcd}"], work / "gate.log", work)
    return text, vcd


def bench_counts(text):
    """Counts printed once each as 'name = integer' by the gate-level bench."""
    counts = {}
    for name in BENCH_COUNTS:
        values = re.findall(rf"(?m)^{name}\s*=(.*)$", text)
        if len(values) != 1:
            raise LogicPowerError(f"the gate-level bench printed '{name} = ...' {len(values)} times, "
                                  "expected once")
        value = values[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicPowerError(f"the gate-level bench printed '{name} = {value}', not a count")
        counts[name] = int(value)
    return counts


def check_bench(text):
    """Counts of a gate-level run whose codes are right and outputs known."""
    shown = [line for line in text.splitlines()
             if line.startswith(("wrong:", "unknown:", "stalled:"))][:SHOWN_LINES]
    detail = "".join(f"\n  {line}" for line in shown)
    try:
        counts = bench_counts(text)
    except LogicPowerError as error:
        raise LogicPowerError(f"{error}{detail}") from None
    if counts["wrong_codes"] or counts["unknown_outputs"]:
        raise LogicPowerError(f"the gate-level run gave {counts['wrong_codes']} wrong codes and "
                              f"{counts['unknown_outputs']} unknown outputs{detail}")
    if counts["conversions"] < MIN_CONVERSIONS:
        raise LogicPowerError(f"the dump holds {counts['conversions']} conversions, "
                              f"fewer than {MIN_CONVERSIONS}")
    if counts["codes"] < counts["conversions"] - 1:
        raise LogicPowerError(f"{counts['codes']} codes were checked for {counts['conversions']} conversions")
    if counts["cycles_per_conversion"] < 1 or counts["dump_stop_ps"] <= counts["dump_start_ps"]:
        raise LogicPowerError("the gate-level run's dump window is empty")
    return counts


# ----------------------------------------------------------------------------
# VCD
# ----------------------------------------------------------------------------
class Signal:
    """Toggles of one bit, counted as OpenSTA counts them: the first value is no toggle."""

    def __init__(self):
        self.changes = []       # (time, value) in the dump's units

    def add(self, when, value):
        if self.changes and self.changes[-1][0] == when:
            self.changes[-1] = (when, value)
            if len(self.changes) > 1 and self.changes[-2][1] == value:
                self.changes.pop()
        elif not self.changes or self.changes[-1][1] != value:
            self.changes.append((when, value))

    def toggles(self):
        return len(self.changes) - 1

    def unknown(self):
        return any(value not in "01" for _, value in self.changes)

    def high_time(self, stop):
        edges = self.changes + [(stop, None)]
        return sum(later[0] - earlier[0] for earlier, later in zip(edges, edges[1:]) if earlier[1] == "1")

    def rises(self):
        return [when for (_, before), (when, value) in zip(self.changes, self.changes[1:])
                if before == "0" and value == "1"]


class Vcd:
    """Bits below one scope of a VCD, by their name under that scope."""

    def __init__(self, unit_s, start, stop, signals):
        self.unit_s, self.start, self.stop, self.signals = unit_s, start, stop, signals

    def span_s(self):
        return (self.stop - self.start) * self.unit_s

    def signal(self, name):
        if name not in self.signals:
            raise LogicPowerError(f"the VCD has no signal {name}")
        return self.signals[name]

    def density(self, name):
        """Toggles a second over the dump."""
        return self.signal(name).toggles() / self.span_s()

    def duty(self, name):
        return self.signal(name).high_time(self.stop) / (self.stop - self.start)


UNITS_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def bits(name, width, declared):
    """Names of a variable's bits, most significant first."""
    if width == 1:
        return [name + declared] if declared and not re.fullmatch(r"\[\d+:\d+\]", declared) else [name]
    match = re.fullmatch(r"\[(\d+):(\d+)\]", declared or "")
    if not match:
        raise LogicPowerError(f"VCD variable {name} of width {width} has no range")
    left, right = int(match[1]), int(match[2])
    step = -1 if left >= right else 1
    indices = list(range(left, right + step, step))
    if len(indices) != width:
        raise LogicPowerError(f"VCD variable {name}{declared} is not {width} bits wide")
    return [f"{name}[{index}]" for index in indices]


def extend(value, width):
    if len(value) >= width:
        return value[-width:]
    pad = value[0] if value[0] in "xz" else "0"
    return pad * (width - len(value)) + value


def read_vcd(path, scope):
    """Signals under scope (a/b), named relative to it with '/' between levels."""
    path = Path(path)
    if not path.is_file():
        raise LogicPowerError(f"{path} is missing")
    words = iter(path.read_text().split())
    unit_s, stack, ids = None, [], {}
    target = scope.split("/")
    start = stop = None
    signals = {}
    for word in words:
        if word == "$timescale":
            text = ""
            for word in words:
                if word == "$end":
                    break
                text += word
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
            if not match:
                raise LogicPowerError(f"{path}: timescale '{text}' is not understood")
            unit_s = int(match[1]) * UNITS_S[match[2]]
        elif word == "$scope":
            fields = []
            for word in words:
                if word == "$end":
                    break
                fields.append(word)
            stack.append(fields[-1].lstrip("\\"))
        elif word == "$upscope":
            next(words)
            stack.pop()
        elif word == "$var":
            fields = []
            for word in words:
                if word == "$end":
                    break
                fields.append(word)
            if len(fields) < 4:
                raise LogicPowerError(f"{path}: $var {' '.join(fields)} is not understood")
            if stack[:len(target)] == target and fields[0] in ("wire", "reg"):
                name = "/".join(stack[len(target):] + [fields[3].lstrip("\\")])
                names = bits(name, int(fields[1]), fields[4] if len(fields) > 4 else "")
                for bit in names:
                    signals.setdefault(bit, Signal())
                ids.setdefault(fields[2], []).append(names)
        elif word in ("$date", "$version", "$comment", "$enddefinitions", "$dumpall", "$dumpoff", "$dumpon",
                      "$dumpvars", "$end"):
            # OpenSTA skips a $dumpall's values too (Icarus lists parameters in it)
            if word in ("$date", "$version", "$comment", "$dumpall"):
                for word in words:
                    if word == "$end":
                        break
            if word == "$dumpoff":
                raise LogicPowerError(f"{path}: the dump was switched off")
        elif word.startswith("#"):
            if not re.fullmatch(r"#\d+", word):
                raise LogicPowerError(f"{path}: time '{word}' is not understood")
            now = int(word[1:])
            if start is None:
                start = now
            stop = now
        elif word[0] in "01xXzZ" and len(word) > 1:
            if start is None:
                raise LogicPowerError(f"{path}: a value comes before the first time")
            for names in ids.get(word[1:], ()):
                signals[names[0]].add(stop, word[0].lower())
        elif word[0] in "bB":
            code = next(words)
            if start is None:
                raise LogicPowerError(f"{path}: a value comes before the first time")
            for names in ids.get(code, ()):
                value = extend(word[1:].lower(), len(names))
                for name, bit in zip(names, value):
                    signals[name].add(stop, bit)
        elif word[0] in "rR":
            next(words, None)
        else:
            raise LogicPowerError(f"{path}: '{word}' is not understood")
    if unit_s is None:
        raise LogicPowerError(f"{path} has no timescale")
    if not signals:
        raise LogicPowerError(f"{path} has no signals under {scope}")
    if start is None or stop <= start:
        raise LogicPowerError(f"{path} spans no time")
    return Vcd(unit_s, start, stop, signals)


def full_width(source, target):
    """A copy of a VCD with every vector value written to its full width.

    Icarus drops a vector value's leading zeros, and OpenSTA's reader gives a value of one
    character to every bit (b1 sets all ten bits of dn), which the standard zero-extends.
    """
    widths, lines = {}, []
    for line in Path(source).read_text().splitlines():
        match = re.match(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s", line)
        if match:
            widths[match[2]] = int(match[1])
        match = re.fullmatch(r"[bB](\S+)\s+(\S+)", line)
        if match:
            if match[2] not in widths:
                raise LogicPowerError(f"{source}: value of an undeclared variable {match[2]}")
            line = f"b{extend(match[1].lower(), widths[match[2]])} {match[2]}"
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")


def check_clock(vcd, period_ns, name="clk"):
    """Every clk period in the dump equals the SDC's, and the dump spans whole periods."""
    period_s = period_ns * 1e-9
    rises = vcd.signal(name).rises()
    if len(rises) < 2:
        raise LogicPowerError(f"{name} rises {len(rises)} times in the VCD")
    for earlier, later in zip(rises, rises[1:]):
        seen = (later - earlier) * vcd.unit_s
        if abs(seen - period_s) > PERIOD_TOLERANCE_S:
            raise LogicPowerError(f"{name} rises {seen * 1e9:.4f} ns apart at "
                                  f"{earlier * vcd.unit_s * 1e9:.3f} ns; the SDC's period is {period_ns} ns")
    toggles = vcd.signal(name).toggles()
    cycles = toggles / 2
    if toggles % 2 or abs(vcd.span_s() - cycles * period_s) > PERIOD_TOLERANCE_S * max(cycles, 1):
        raise LogicPowerError(f"the VCD spans {vcd.span_s() * 1e9:.3f} ns with {toggles} toggles of {name}, "
                              f"not whole periods of {period_ns} ns")
    if vcd.signal(name).unknown():
        raise LogicPowerError(f"{name} is unknown in the VCD")
    return cycles


def check_window(vcd, counts, period_ns):
    """The dump is the bench's window of whole conversions."""
    unit_ps = vcd.unit_s / 1e-12
    if (round(vcd.start * unit_ps), round(vcd.stop * unit_ps)) != (counts["dump_start_ps"], counts["dump_stop_ps"]):
        raise LogicPowerError(f"the VCD spans {vcd.start * unit_ps:.0f} to {vcd.stop * unit_ps:.0f} ps, the bench "
                              f"dumped {counts['dump_start_ps']} to {counts['dump_stop_ps']} ps")
    cycles = counts["conversions"] * counts["cycles_per_conversion"]
    if abs(vcd.span_s() - cycles * period_ns * 1e-9) > PERIOD_TOLERANCE_S * cycles:
        raise LogicPowerError(f"the VCD spans {vcd.span_s() * 1e9:.3f} ns, not {counts['conversions']} "
                              f"conversions of {counts['cycles_per_conversion']} cycles")
    samples = len(vcd.signal("samp").rises())
    if samples != counts["conversions"]:
        raise LogicPowerError(f"samp rises {samples} times in the VCD, for {counts['conversions']} conversions")
    unknown = sorted(name for name, signal in vcd.signals.items() if "/" not in name and signal.unknown())
    if unknown:
        raise LogicPowerError(f"{len(unknown)} nets are unknown in the VCD, {', '.join(unknown[:5])} among them")


# ----------------------------------------------------------------------------
# OpenSTA reports
# ----------------------------------------------------------------------------
def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise LogicPowerError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LogicPowerError(f"{what}: '{text}' is not finite")
    return value


def power_table(text):
    """{group: (internal, switching, leakage, total)} in W of a report_power table, Total included."""
    rows, rules, stage = {}, 0, "header"
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if re.fullmatch(r"-{20,}", line):
            rules += 1
            continue
        if stage == "header":
            if re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", line):
                continue
            if re.fullmatch(r"Power\s+Power\s+Power\s+Power\s+\(Watts\)", line):
                stage = "rows"
                continue
            raise LogicPowerError(f"power report line '{line}' is not understood")
        fields = line.split()
        if fields[0] in GROUPS + ("Total",) and len(fields) == 6 and fields[5].endswith("%"):
            if fields[0] in rows:
                raise LogicPowerError(f"the power report has two {fields[0]} rows")
            values = tuple(number(field, f"{fields[0]} power") for field in fields[1:5])
            number(fields[5][:-1], f"{fields[0]} share")
            if min(values) < 0:
                raise LogicPowerError(f"power row '{line}' is negative")
            if abs(sum(values[:3]) - values[3]) > SUM_REL * values[3] + 1e-15:
                raise LogicPowerError(f"power row '{line}' does not add up")
            rows[fields[0]] = values
            continue
        if "Total" in rows and all(re.fullmatch(rf"{NUMBER}%", field) for field in fields) and len(fields) == 3:
            stage = "done"
            continue
        raise LogicPowerError(f"power report line '{line}' is not understood")
    missing = [group for group in GROUPS + ("Total",) if group not in rows]
    if missing:
        raise LogicPowerError(f"the power report has no {', '.join(missing)} row")
    if stage != "done" or rules != 2:
        raise LogicPowerError("the power report is cut short")
    total = rows["Total"][3]
    if abs(sum(rows[group][3] for group in GROUPS) - total) > SUM_REL * total + 1e-15:
        raise LogicPowerError("the power report's groups do not add up to its total")
    return rows


def activity_rows(text):
    """[(kind, name, density, duty, origin)] of the activity listing."""
    rows = []
    for line in text.splitlines():
        match = re.fullmatch(rf"(port|pin) (\S+) ({NUMBER}) ({NUMBER}) (\w+)", line.strip())
        if not match:
            raise LogicPowerError(f"activity line '{line}' is not understood")
        rows.append((match[1], match[2], number(match[3], match[2]), number(match[4], match[2]), match[5]))
    if not rows:
        raise LogicPowerError("the activity listing is empty")
    return rows


def check_activities(rows, vcd):
    """Every activity that the power uses is the VCD's, whatever OpenSTA calls its origin."""
    wrong = []
    for kind, name, density, duty, origin in rows:
        if name not in vcd.signals:
            raise LogicPowerError(f"the {kind} {name} is not in the VCD")
        simulated = vcd.density(name)
        if (abs(density - simulated) > DENSITY_REL * simulated + DENSITY_ABS
                or abs(duty - vcd.duty(name)) > DUTY_ABS):
            wrong.append(f"{name} ({origin}) {density:.4g} /s duty {duty:.3f}, "
                         f"simulated {simulated:.4g} /s duty {vcd.duty(name):.3f}")
    if wrong:
        raise LogicPowerError(f"{len(wrong)} activities of the power differ from the VCD's: "
                              + "; ".join(wrong[:5]))
    return len(rows)


def port_nets(text):
    """({input port: net capacitance in F, the larger of rise and fall}, clock sources)."""
    clocks, caps, net = set(), {}, None
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"clock (\S+)", line)
        if match:
            clocks.add(match[1])
            continue
        match = re.fullmatch(r"Net (\S+)", line)
        if match:
            net = match[1]
            continue
        match = re.fullmatch(rf"Total capacitance: ({NUMBER})(?:-({NUMBER}))?", line)
        if match:
            if net is None or net in caps:
                raise LogicPowerError(f"port report line '{line}' belongs to no net")
            caps[net] = max(number(value, net) for value in match.groups() if value) * 1e-12
    if not caps:
        raise LogicPowerError("the port report has no net capacitance")
    missing = sorted(clocks - set(caps))
    if missing:
        raise LogicPowerError(f"the port report has no net for clock source {', '.join(missing)}")
    return caps, clocks


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def port_power(caps, clocks, vcd, volt):
    """(clock port nets, other input port nets) switching power in W: C V^2 density / 2."""
    clock = data = 0.0
    for port, cap in caps.items():
        power = 0.5 * cap * volt ** 2 * vcd.density(port)
        if port in clocks:
            clock += power
        else:
            data += power
    return clock, data


def split(rows, clock_port, data_ports):
    """Figures in uW: total and its split into clock tree, registers and the rest."""
    figures = {
        "clock_tree_uw": 1e6 * (rows["Clock"][3] + clock_port),
        "registers_uw": 1e6 * rows["Sequential"][3],
        "rest_uw": 1e6 * (rows["Combinational"][3] + rows["Macro"][3] + rows["Pad"][3] + data_ports),
        "clock_port_uw": 1e6 * clock_port,
        "data_ports_uw": 1e6 * data_ports,
        "total_uw": 1e6 * (rows["Total"][3] + clock_port + data_ports),
    }
    parts = figures["clock_tree_uw"] + figures["registers_uw"] + figures["rest_uw"]
    if abs(parts - figures["total_uw"]) > SUM_REL * figures["total_uw"] + 1e-9:
        raise LogicPowerError(f"clock tree, registers and rest add to {parts:.4f} uW, "
                              f"not the total {figures['total_uw']:.4f} uW")
    return figures


def measure(results, work):
    """Power of the routed logic in build/flow (results) from a gate-level run in work."""
    flow, work = Path(results).resolve(), Path(work).resolve()
    check_sources(flow)
    final = results_folder(flow)
    netlist, odb, spef = final / "6_final.v", final / "6_final.odb", final / "6_final.spef"
    for path in (netlist, odb, spef):
        if not path.is_file():
            raise LogicPowerError(f"{path} is missing; run `make flow`")
    period_ns = sdc_period_ns(read(SDC))
    liberty = typical_liberty(read(CONFIG))
    for path in liberty:
        if not path.is_file():
            raise LogicPowerError(f"{path} is missing")
    volt = supply_voltage(liberty[0])
    work.mkdir(parents=True, exist_ok=True)

    text, vcd_path = simulate([netlist, *kit_models()], work)
    counts = check_bench(text)
    vcd = read_vcd(vcd_path, f"{TOP}/{INSTANCE}")
    check_clock(vcd, period_ns)
    check_window(vcd, counts, period_ns)

    for name in ("power.rpt", "activity.rpt", "ports.rpt"):
        (work / name).unlink(missing_ok=True)
    full_width(vcd_path, work / "power.vcd")
    script = work / "power.tcl"
    script.write_text("".join(f"read_liberty {{{path}}}\n" for path in liberty[1:])
                      + STA_SCRIPT.format(liberty=liberty[0], odb=odb, sdc=SDC, spef=spef,
                                          scope=f"{TOP}/{INSTANCE}", vcd=work / "power.vcd", work=work))
    log = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script], work / "power.log", work)
    # a parasitic or activity that OpenSTA could not place only warns
    errors = [line for line in log.splitlines() if re.match(r"\[?(ERROR|Error|WARNING|Warning)", line)]
    if errors:
        raise LogicPowerError(f"openroad reported {errors[0]}; see {work / 'power.log'}")
    rows = power_table(read(work / "power.rpt"))
    check_activities(activity_rows(read(work / "activity.rpt")), vcd)
    caps, clocks = port_nets(read(work / "ports.rpt"))
    clock_port, data_ports = port_power(caps, clocks, vcd, volt)
    figures = split(rows, clock_port, data_ports)
    figures["conversions"] = counts["conversions"]
    return figures


FIGURES = ("total_uw", "clock_tree_uw", "registers_uw", "rest_uw", "clock_port_uw", "data_ports_uw")


def main(argv):
    flow = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "flow"
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic_power"
    started = time.monotonic()
    try:
        figures = measure(flow, work)
    except (OSError, LogicPowerError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"conversions = {figures['conversions']}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.2f}")
    print(f"* measured in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
