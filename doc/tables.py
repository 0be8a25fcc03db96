#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py  results and characteristics tables from a sign-off run
# ----------------------------------------------------------------------------
"""Writes the README's results table and doc/characteristics.rst from signoff run folders.

python3 doc/tables.py --label "the clean-clone CI run at commit 7f4d3b8" build/signoff/arolla build/signoff/cdac_array

Each folder is the output of `signoff run signoff/NAME.toml`. Its rows are named by reading
signoff/NAME.toml and its includes, so the configuration must be the one that ran.
"""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla import configuration  # noqa: E402

SOURCES = {
    "cells":  "schematic cells, extracted array",
    "array":  "extracted array",
    "model":  "model",
    "both":   "model; schematic cells, extracted array",
    "rtl":    "RTL (Icarus)",
    "routed": "routed netlist",
    "macro":  "schematic cells, extracted array, routed logic",
}

# ----------------------------------------------------------------------------
# Rows, in datasheet order
# ----------------------------------------------------------------------------
# configuration, row, parameter, conditions, source
ROWS = (
    ("arolla", "convert_typ",             "16 DC levels at trim 32, endpoint error",     "+-90% FS",                              "cells"),
    ("arolla", "dc_levels",               "16 DC levels after trim, endpoint error",     "+-90% FS, trim searched at the corner", "cells"),
    ("arolla", "sndr",                    "SNDR",                                        "coherent tone near 0.98 MHz, -1 dBFS",  "model"),
    ("arolla", "sndr_stretch",            "SNDR, stretch",                               "coherent tone near 0.98 MHz, -1 dBFS",  "model"),
    ("arolla", "model_agreement",         "Model against transistors, 16 DC levels",     "model noise off",                       "both"),
    ("arolla", "offset_trimmed",          "Comparator offset after trim",                "1.62 to 1.98 V, 0 to 105 C",            "cells"),
    ("arolla", "offset_untrimmed_sigma",  "Comparator offset before trim, sigma",        "common mode 0.6(1 - alpha) V",          "cells"),
    ("arolla", "tracking",                "Sampled error of a full-scale step",          "end of tracking, injection included",   "cells"),
    ("arolla", "tracking_droop",          "Held-plate droop over 11 cycles",             "full-scale input reversed",             "cells"),
    ("arolla", "switch_stress",           "Bootstrap 1.8 V device terminal voltage",     "full scale, either polarity, edges",    "cells"),
    ("arolla", "switch_stress_thick",     "Bootstrap 5 V device terminal voltage",       "full scale, either polarity, edges",    "cells"),
    ("arolla", "trim_range",              "Trim range, half of codes 0 to 63",           "1.8 V, 27 C, no mismatch",              "cells"),
    ("arolla", "trim_step",               "Trim step, mean and main carries",            "1.8 V, 27 C, no mismatch",              "cells"),
    ("arolla", "trim_drift",              "Trim swing drift, supply and temperature",    "1.62 to 1.98 V, 0 to 105 C",            "cells"),
    ("arolla", "trim_refused",            "Parts refused by the production trim",        "model, 30 offsets of 3.5 mV sigma",     "model"),
    ("arolla", "comparator_decision_060", "Comparator decision, 0.5 LSB at 0.6 V",       "from clkc falling",                     "cells"),
    ("arolla", "comparator_decision_004", "Comparator decision, 0.5 LSB at 0.04 V",      "from clkc falling",                     "cells"),
    ("arolla", "comparator_hold",         "Comparator output hold after clkc rises",     "",                                      "cells"),
    ("arolla", "comparator_stale",        "Undecided comparisons read as last decision", "",                                      "cells"),
    ("arolla", "comparator_wrong",        "Wrong 0.5 LSB decisions",                     "",                                      "cells"),
    ("arolla", "comparator_bias_start",   "Comparisons lost at bias start-up",           "bias dead at the first clkc, 0.5 LSB",  "cells"),
    ("arolla", "dac_settle",              "Bottom-plate settling to 0.25 LSB",           "worst bit, from buffer input edge",     "cells"),
    ("arolla", "convert_settling",        "Top-plate residue before each comparison",    "from 12 ns after the register edge",    "cells"),
    ("arolla", "array_share",             "Array share of top-plate capacitance",        "comparator gates included",             "cells"),
    ("cdac_array", "cdac_weights",        "Bit weight error of the drawn array",         "both sides, against J",                 "array"),
    ("arolla", "power",                   "Analog and reference power",                  "2 MS/s, 16 DC levels",                  "cells"),
    ("arolla", "power_stretch",           "Analog and reference power, stretch",         "2 MS/s, 16 DC levels",                  "cells"),
    ("arolla", "power_macro",             "Whole-macro power",                           "2 MS/s, 16 DC levels, logic at 28 MHz", "macro"),
    ("arolla", "power_logic",             "Logic power",                                 "28 MHz clock, 2 MS/s",                  "routed"),
    ("arolla", "power_logic_stretch",     "Logic power, stretch",                        "28 MHz clock, 2 MS/s",                  "routed"),
    ("arolla", "logic_bench",             "Logic self-checking bench, failed checks",    "",                                      "rtl"),
    ("arolla", "logic_reset",             "Unknown outputs after reset",                 "",                                      "rtl"),
    ("arolla", "flow_violations",         "Routing violations",                          "stock OpenROAD flow, sky130hd",         "routed"),
    ("arolla", "flow_setup_slack",        "Setup slack",                                 "slow and fast corners, 5% derate",      "routed"),
    ("arolla", "flow_hold_slack",         "Hold slack",                                  "slow and fast corners, 5% derate",      "routed"),
)

# The logic and flow benches simulate no process corner, so their rows name none.
NO_CORNERS = {"logic_bench", "logic_reset", "flow_violations", "flow_setup_slack", "flow_hold_slack"}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(?P<word>not measured|measured|met|missed)(?: on the schematic)?(?P<stretch> \(stretch\))?")

WIDTH = 115

BEGIN = "<!-- results table: written by doc/tables.py -->"
END = "<!-- end of results table -->"


class TablesError(Exception):
    pass


@dataclass
class Run:
    name: str
    verdict: str
    report: dict


@dataclass
class Row:
    config: str
    name: str
    parameter: str
    conditions: str
    source: str
    spec: dict
    corners: list
    limit: str = ""
    unit: str = ""
    status: str = ""
    stretch: bool = False
    printed: dict = field(default_factory=dict)
    values: list = field(default_factory=list)
    pending: str = ""


# ----------------------------------------------------------------------------
# Configuration and pending list
# ----------------------------------------------------------------------------
def load_config(path, root):
    """Corners and rows of a configuration, its includes' first."""
    try:
        return configuration.load_config(path, root)
    except FileNotFoundError as error:
        raise TablesError(str(error)) from None


def read_pending(path):
    """Keys and reasons of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"no pending list {path}")
    entries = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return ""


def open_reason(pending, config, spec, specs):
    """The row's own pending reason, else that of a row on the same figure, then on the same bench.

    A stretch row gates nothing and so has no pending line of its own.
    """
    if reason := pending_reason(pending, config, spec["name"]):
        return reason
    figure, bench = spec.get("figure", ""), spec.get("figure", "").rpartition(".")[0]
    for same in (lambda other: other.get("figure") == figure,
                 lambda other: other.get("figure", "").rpartition(".")[0] == bench):
        for other in specs:
            if other is not spec and same(other) and (reason := pending_reason(pending, config, other["name"])):
                return reason
    return ""


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
def split_line(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        raise TablesError(f"{path}:{number}: not a table line")
    cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]
    if len(cells) != len(TABLE_HEADER):
        raise TablesError(f"{path}:{number}: {len(cells)} cells, {len(TABLE_HEADER)} expected")
    return cells


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TablesError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TablesError(f"{where}: '{text}' is not a finite number")
    return value


def read_table(path):
    """table.md: about text -> its cells."""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or split_line(lines[0], path, 1) != TABLE_HEADER:
        raise TablesError(f"{path}: no table header")
    found = {}
    for index, line in enumerate(lines[2:], start=3):
        cells = dict(zip(TABLE_HEADER, split_line(line, path, index)))
        if cells["Row"] in found:
            raise TablesError(f"{path}:{index}: row '{cells['Row']}' twice")
        if not STATUS.fullmatch(cells["Status"]):
            raise TablesError(f"{path}:{index}: unknown status '{cells['Status']}'")
        for key in ("Worst", "Least", "Greatest"):
            if cells[key]:
                number(cells[key], f"{path}:{index}")
        found[cells["Row"]] = cells
    return found


def read_values(path):
    """values.csv: row -> [(value, where)]."""
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"no values {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise TablesError(f"{path}: no header {','.join(VALUES_HEADER)}")
    found = {}
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise TablesError(f"{path}:{index}: {len(line)} fields, {len(VALUES_HEADER)} expected")
        name, where, value, unit, _ = line
        found.setdefault(name, []).append((number(value, f"{path}:{index}"), where, unit))
    return found


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        name, verdict = report["name"], report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TablesError(f"unreadable report {path}: {error}") from None
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise TablesError(f"{path}: verdict {verdict}, so the run is not whole")
    return Run(name, f"SIGNOFF {verdict}", report)


def corner_of(where, corners, row):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in corners:
        raise TablesError(f"row {row}: '{where}' names no corner of the configuration")
    return corner


def close(a, b):
    return math.isclose(a, b, rel_tol=2e-4, abs_tol=1e-12)


def margin(spec, value):
    bars = [sign * (value - spec[key]) for sign, key in ((1, "min"), (-1, "max")) if key in spec]
    return min(bars, default=-value)


def load_run(folder, rows, root, pending):
    """Fills the rows of one configuration from its run folder."""
    run = read_report(folder)
    name = run.name
    corners, specs = load_config(Path(root) / "signoff" / f"{name}.toml", root)
    corner_names = [corner["name"] for corner in corners]
    mine = {row.name: row for row in rows if row.config == name}
    if not mine:
        raise TablesError(f"no row of configuration {name} in the rows table")
    by_label = {}
    for spec in specs:
        if spec["name"] not in mine:
            raise TablesError(f"row {spec['name']} of {name} is not in the rows table")
        by_label[spec.get("about") or spec["name"]] = spec
    if missing := [row for row in mine if row not in [spec["name"] for spec in specs]]:
        raise TablesError(f"rows {', '.join(missing)} are not in the configuration {name}")

    table = read_table(Path(folder) / "spec" / "table.md")
    values = read_values(Path(folder) / "spec" / "values.csv")
    for label, cells in table.items():
        if label not in by_label:
            raise TablesError(f"unknown row '{label}' in the run of {name}")
    for spec in specs:
        label = spec.get("about") or spec["name"]
        if label not in table:
            raise TablesError(f"row {spec['name']} is missing from the run of {name}")
    if unknown := [row for row in values if row not in mine]:
        raise TablesError(f"unknown rows {', '.join(unknown)} in the values of {name}")

    for spec in specs:
        row, cells = mine[spec["name"]], table[spec.get("about") or spec["name"]]
        status = STATUS.fullmatch(cells["Status"])
        row.spec, row.printed = spec, cells
        row.limit, row.unit = cells["Limit"], cells["Unit"]
        row.status, row.stretch = status["word"], bool(status["stretch"])
        row.corners = spec.get("corners") or (corner_names[:1] if spec.get("samples") else corner_names)
        row.pending = open_reason(pending, name, spec, specs)
        found = values.get(row.name, [])
        if row.status == "not measured":
            if found:
                raise TablesError(f"row {row.name} is not measured in table.md but has values")
            continue
        if not found:
            raise TablesError(f"row {row.name} is {row.status} in table.md but has no values")
        for value, where, unit in found:
            if unit != row.unit:
                raise TablesError(f"row {row.name}: unit '{unit}' in values.csv, '{row.unit}' in table.md")
            row.values.append((value, where, corner_of(where, corner_names, row.name)))
        check_against_table(row)
    return run


def check_against_table(row):
    """The values must give the least, greatest and worst that table.md printed."""
    numbers = [value for value, *_ in row.values]
    for key, value in (("Least", min(numbers)), ("Greatest", max(numbers))):
        if not close(number(row.printed[key], row.name), value):
            raise TablesError(f"row {row.name}: {key.lower()} {value:.5g} in values.csv, "
                              f"{row.printed[key]} in table.md")
    if "min" in row.spec or "max" in row.spec:
        value, where = worst(row)
        if not close(number(row.printed["Worst"], row.name), value) or where != row.printed["Where"]:
            raise TablesError(f"row {row.name}: worst {value:.5g} at {where} in values.csv, "
                              f"{row.printed['Worst']} at {row.printed['Where']} in table.md")


def worst(row):
    """Smallest margin to the limit; the greatest value where there is no limit."""
    value, where, _ = min(row.values, key=lambda entry: margin(row.spec, entry[0]))
    return value, where


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------
def figure(value):
    return f"{value:.4g}"


def corners_text(row, all_corners):
    if row.name in NO_CORNERS:
        return ""
    ran = list(dict.fromkeys(corner for *_, corner in row.values)) or list(row.corners)
    return "every corner" if ran == all_corners else ", ".join(ran)


def status_text(row, short=False):
    word = row.status + " (stretch)" * row.stretch
    if row.status in ("met", "measured"):
        return word
    if row.pending:
        return f"{word}, open" if short else f"{word}, open: {row.pending}"
    return word if row.stretch else f"{word}, not in the pending list"


def limit_text(row):
    return row.limit + " (stretch)" * row.stretch


def spread(row):
    """Minimum, typical and maximum, and what the conditions add to them."""
    if not row.values:
        return "", "", "", ""
    numbers = [value for value, *_ in row.values]
    at_tt = [value for value, _, corner in row.values if corner == "tt"]
    note = ""
    if (statistic := row.spec.get("statistic", "worst")) != "worst":
        note = f"{statistic} " + ", ".join(f"{corner} {figure(value)}" for value, _, corner in row.values)
        typical = figure(at_tt[0]) if at_tt else ""
    elif row.spec.get("samples"):
        note = f"{row.spec['samples']} samples, worst {worst(row)[1]}"
        typical = figure(sum(at_tt) / len(at_tt)) if at_tt else ""
    else:
        typical = figure(at_tt[0]) if at_tt else ""
    return figure(min(numbers)), typical, figure(max(numbers)), note


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def paragraph(text):
    """Wrapped, with no break inside a literal."""
    kept = re.sub(r"`[^`]+`", lambda match: match[0].replace(" ", "\0"), text)
    return textwrap.fill(kept, WIDTH, break_on_hyphens=False, break_long_words=False).replace("\0", " ")


def characteristics(rows, runs, label, all_corners):
    lines = []
    for row in rows:
        least, typical, greatest, note = spread(row)
        conditions = "; ".join(part for part in (row.conditions, corners_text(row, all_corners), note) if part)
        lines.append([row.parameter, conditions, least, typical, greatest, limit_text(row), row.unit,
                      row.source, status_text(row)])
    ran = " and ".join(f"signoff/{run.name}.toml ({run.verdict})" for run in runs)
    text = [
        f".. Generated by doc/tables.py from {label}. Do not edit.",
        "",
        paragraph(f"The electrical characteristics below are the figures of {label}, in which ``signoff run`` "
                  f"judged {ran}. Every row of the specification and of the project is listed with the "
                  "netlist that gave its figure. The capacitor array is its extracted layout (capacitance "
                  "only) in every transistor bench, and every other cell is its schematic with estimated "
                  "wire loads."),
        "",
        list_table(["Parameter", "Conditions", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Source", "Status"],
                   lines, [20, 24, 7, 7, 7, 10, 5, 12, 18]),
        "",
        paragraph("Minimum and maximum are taken over every corner and sample that ran. For a mismatch row "
                  "the typical figure is the mean of the samples at tt and the worst sample is named, and "
                  "for the sigma row the sigma at each corner is given. A row that is not measured or "
                  "missed is listed with the reason that keeps it open."),
        "",
    ]
    return "\n".join(text)


def drawn_line(run):
    """DRC and LVS of a configuration with a drawn layout, or None."""
    checks = run.report.get("checks", {})
    if "drc" not in checks and "lvs" not in checks:
        return None
    states = [checks.get(key, {}).get("status") for key in ("drc", "lvs")]
    if any(state not in ("pass", "fail", "open") for state in states):
        raise TablesError(f"{run.name}: DRC and LVS states {states} in report.json")
    area = [value for key, value in run.report.get("figures", {}).items() if key.endswith(".area_um2")]
    result = "DRC " + ("clean" if states[0] == "pass" else "errors") \
        + ", LVS " + ("match" if states[1] == "pass" else "no match") \
        + "".join(f", {value:,.0f} um2" for value in area)
    status = "met" if states == ["pass", "pass"] else "missed, open" if "open" in states else "missed"
    return ["Drawn array, DRC (KLayout, Magic) and LVS (netgen)", "zero errors, match", result, "", status]


def results_section(rows, runs, label):
    header = ["Parameter", "Limit", "Result", "Where", "Status"]
    lines = []
    for row in rows:
        if row.values:
            value, where = worst(row)
            result = f"{figure(value)} {row.unit}".strip()
        else:
            result, where = "", ""
        lines.append([row.parameter, limit_text(row), result, where, status_text(row, short=True)])
        if row is [other for other in rows if other.config == row.config][-1]:
            lines += [line for run in runs if run.name == row.config and (line := drawn_line(run))]
    ran = " and ".join(f"signoff/{run.name}.toml ({run.verdict})" for run in runs)
    text = [
        BEGIN,
        paragraph(f"The table below gives the worst figure of each row in {label}, in which `signoff run` "
                  f"judged {ran}. The capacitor array is its extracted layout (capacitance only) in every "
                  "transistor bench, and every other cell is its schematic with estimated wire loads. The "
                  "model, logic and flow rows come from their own benches. Conditions, the spread over the "
                  "corners and the reasons for open rows are in the datasheet's electrical characteristics "
                  "(doc/characteristics.rst)."),
        "",
        "| " + " | ".join(header) + " |",
        "|---" * len(header) + "|",
        *["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines],
        END,
    ]
    return "\n".join(text)


def replace_section(readme, section):
    """Puts the section between the markers, or at first in place of the Results section's first table."""
    if readme.count(BEGIN) == 1 and readme.count(END) == 1 and readme.index(BEGIN) < readme.index(END):
        start, end = readme.index(BEGIN), readme.index(END) + len(END)
        return readme[:start] + section + readme[end:]
    if BEGIN in readme or END in readme:
        raise TablesError("the README's result markers are garbled")
    heading = re.search(r"(?m)^## (?:\d+ )?Results\n\n", readme)
    if not heading:
        raise TablesError("the README has neither the result markers nor a Results section")
    table = re.compile(r"(?m)^\|.*\|\n(?:\|.*\|\n)+").search(readme, heading.end())
    following = re.compile(r"(?m)^## ").search(readme, heading.end())
    if not table or (following and table.start() > following.start()):
        raise TablesError("the README's Results section has no table to replace")
    return readme[:heading.end()] + section + "\n" + readme[table.end():]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def build(folders, label, root=None, rows=ROWS):
    """Rows filled from the run folders, the verdicts, and every corner of the first configuration."""
    root = Path(root or ROOT)
    pending = read_pending(root / "signoff" / "pending")
    if unknown := {source for *_, source in rows} - SOURCES.keys():
        raise TablesError(f"unknown sources {', '.join(sorted(unknown))} in the rows table")
    filled = [Row(config, name, parameter, conditions, SOURCES[source], {}, [])
              for config, name, parameter, conditions, source in rows]
    runs = [load_run(folder, filled, root, pending) for folder in folders]
    ran = {run.name for run in runs}
    if len(ran) != len(runs):
        raise TablesError("a configuration is given twice")
    if missing := sorted({row.config for row in filled} - ran):
        raise TablesError(f"no run folder of {', '.join(missing)}")
    corners, _ = load_config(root / "signoff" / f"{runs[0].name}.toml", root)
    return filled, runs, [corner["name"] for corner in corners]


def main(argv=None, rows=ROWS):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="output folders of signoff run")
    parser.add_argument("--label", required=True, help="the run, as a noun phrase")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--characteristics", default=str(ROOT / "doc" / "characteristics.rst"))
    parser.add_argument("--root", default=str(ROOT), help="project root holding signoff/")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the label is empty")

    try:
        filled, runs, corners = build(args.folders, args.label.strip(), args.root, rows)
        readme = replace_section(Path(args.readme).read_text(), results_section(filled, runs, args.label.strip()))
        text = characteristics(filled, runs, args.label.strip(), corners)
        Path(args.readme).write_text(readme)
        Path(args.characteristics).write_text(text)
    except (TablesError, OSError) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.readme} and {args.characteristics}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
