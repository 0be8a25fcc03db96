#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings_table.py  table of the crossings runs
# ----------------------------------------------------------------------------
"""Writes the crossings table from the signoff sim logs that make crossings leaves.

python3 design/crossings_table.py CONFIG LOGS TABLE --benches B ... --corners C ...

Each run BENCH at CORNER leaves LOGS/BENCH.CORNER.log (the printed lines) and
LOGS/BENCH.CORNER.rc (the exit status). The status of a row is the one signoff printed.
Exits 1 when a run crashed or a row was not measured.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla import configuration  # noqa: E402

MEASURED = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured)(?: on the \w+)?: "
                      r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>\S+)(?:; .*)?")
UNMEASURED = re.compile(r"row (?P<name>[\w.+-]+), not measured: (?P<reason>.+)")
SIGNOFF_ERROR = re.compile(r"SIGNOFF ERROR: (?P<reason>.+)")


class CrossingsError(Exception):
    pass


@dataclass
class Entry:
    corner: str
    row: str
    value: str
    limit: str
    unit: str
    status: str
    failed: bool


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def load_config(path, root=None):
    """Corners and rows of a configuration, its includes' first; includes are relative to root."""
    return configuration.load_config(path, root or ROOT)


def limit_text(row):
    bars = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(bars) or "no limit"


def bench_rows(rows, bench):
    return [row for row in rows if row.get("figure", "").rpartition(".")[0] == bench]


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def parse_lines(text):
    """Rows printed by one signoff sim run: name -> dict; raises CrossingsError on a garbled row line."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("row "):
            continue
        if match := MEASURED.fullmatch(line):
            fields = match.groupdict()
            try:
                float(fields["value"])
            except ValueError:
                raise CrossingsError(f"unreadable figure in '{line}'") from None
            found[fields["name"]] = fields | {"unit": fields["unit"] or ""}
        elif match := UNMEASURED.fullmatch(line):
            found[match["name"]] = {"name": match["name"], "status": "not measured", "reason": match["reason"]}
        else:
            raise CrossingsError(f"unreadable row line '{line}'")
    return found


def read_run(logs, bench, corner):
    """Printed rows of one run, and the reason it crashed or ''."""
    log, status = Path(logs) / f"{bench}.{corner}.log", Path(logs) / f"{bench}.{corner}.rc"
    if not log.is_file() or not status.is_file():
        return {}, f"no log or exit status in {Path(logs)}"
    text = log.read_text(errors="replace")
    try:
        code = int(status.read_text().strip())
    except ValueError:
        return {}, f"unreadable exit status in {status.name}"
    try:
        found = parse_lines(text)
    except CrossingsError as error:
        return {}, str(error)

    if error := SIGNOFF_ERROR.search(text):
        return found, error["reason"].strip()
    if code not in (0, 1):
        return found, f"signoff sim exited {code}"
    if not found:
        return found, "no row printed"
    if code == 1 and all(fields["status"] in ("met", "measured") for fields in found.values()):
        return found, "signoff sim exited 1 with every row met"
    return found, ""


def entries_of(rows, found, crash, bench, corner):
    """One entry a row of the bench; a crashed run fails every row with its reason."""
    entries = []
    expected = bench_rows(rows, bench)
    names = [row["name"] for row in expected] + [name for name in found if name not in {row["name"] for row in expected}]
    limits = {row["name"]: limit_text(row) for row in expected}
    units = {row["name"]: row.get("unit", "") for row in expected}
    for name in names:
        fields = found.get(name)
        if fields is None or fields["status"] == "not measured":
            reason = crash or (fields["reason"] if fields else "no row line printed")
            entries.append(Entry(corner, name, "", limits.get(name, ""), units.get(name, ""), f"failed: {reason}", True))
        else:
            value = f"{float(fields['value']):.4g}"
            status = fields["status"] if not crash else f"failed: {crash}"
            entries.append(Entry(corner, name, value, fields["limit"], fields["unit"], status, bool(crash)))
    if not names:
        entries.append(Entry(corner, f"{bench} (no row)", "", "", "", f"failed: {crash or 'the bench has no row'}", True))
    return entries


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def simple_table(header, lines):
    """reStructuredText simple table; the last column may run past its rule."""
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
    return "\n".join([rule, text(header), rule, *map(text, lines), rule])


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def crossings_table(config, logs, benches, corners, root=None):
    """The table's text and whether any run crashed."""
    known_corners, rows = load_config(config, root)
    known = {corner["name"]: corner for corner in known_corners}
    if missing := [name for name in corners if name not in known]:
        raise CrossingsError(f"no corner {', '.join(missing)} in {config}")

    conditions = [[name, known[name]["process"], f"{known[name]['vdd']:g}", f"{known[name]['temp']:g}", passives(known[name])]
                  for name in corners]
    entries = []
    for bench in benches:
        for corner in corners:
            found, crash = read_run(logs, bench, corner)
            entries += entries_of(rows, found, crash, bench, corner)

    results = [[entry.corner, entry.row, entry.value, entry.limit, entry.unit, entry.status] for entry in entries]
    failed = sum(entry.failed for entry in entries)
    missed = sum(entry.status == "missed" for entry in entries)
    text = "\n\n".join([
        ".. crossings run: signoff sim of each bench at each crossing, extracted array, other cells schematic",
        simple_table(["Crossing", "Process", "VDD (V)", "Temp (C)", "Passives"], conditions),
        simple_table(["Crossing", "Row", "Figure", "Limit", "Unit", "Status"], results),
        f"{len(entries)} row figures, {missed} missed, {failed} failed.",
    ]) + "\n"
    return text, failed > 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("logs")
    parser.add_argument("table")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)

    text, failed = crossings_table(args.config, args.logs, args.benches, args.corners)
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
