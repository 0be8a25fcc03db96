# ----------------------------------------------------------------------------
# test_crossings_table.py  crossings table from signoff sim logs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings_table", ROOT / "design" / "crossings_table.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "tracking"
figure = "tracking.error_lsb"
max = 0.5
unit = "LSB"
"""

CONFIG = """
include = "limits.toml"

[[corner]]
name = "ff_low"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"

[[corner]]
name = "ss_high"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "comparator_decision"
figure = "comparator.decision_060_ns"
max = 8
unit = "ns"

[[spec]]
name = "comparator_hold"
figure = "comparator.hold_ns"
min = 10
unit = "ns"

[[spec]]
name = "dac_settle"
figure = "dac.settle_ns"
max = 8
unit = "ns"
"""

COMPARATOR_MET = """\
comparator ff_low: decision_060_ns=4.2776, hold_ns=18.14, power_uw=14.2
row comparator_decision, met on the schematic: 4.27764 ns (at most 8) at ff_low
row comparator_hold, met on the schematic: 18.1402 ns (at least 10) at ff_low
Not a sign-off. Schematic of arolla_comparator; runs in build/signoff/crossings/comparator.ff_low/spec
"""

COMPARATOR_MISSED = """\
comparator ss_high: decision_060_ns=9.5, hold_ns=7.25
row comparator_decision, missed on the schematic: 9.5 ns (at most 8) at ss_high
row comparator_hold, missed on the schematic: 7.25 ns (at least 10) at ss_high
Not a sign-off. Schematic of arolla_comparator; runs in build/signoff/crossings/comparator.ss_high/spec
"""

COMPARATOR_CRASHED = """\
comparator ss_high: ngspice: Error: no such vector slow060; see run.log
row comparator_decision, not measured: 1 of 1 runs gave no value: at ss_high, ngspice: Error: no such vector slow060; see run.log
row comparator_hold, not measured: 1 of 1 runs gave no value: at ss_high, ngspice: Error: no such vector slow060; see run.log
Not a sign-off. Schematic of arolla_comparator; runs in build/signoff/crossings/comparator.ss_high/spec
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "logs").mkdir()
    return tmp_path


def write_run(project, bench, corner, text, code):
    (project / "logs" / f"{bench}.{corner}.log").write_text(text)
    (project / "logs" / f"{bench}.{corner}.rc").write_text(f"{code}\n")


def table(project, benches, corners):
    return crossings.crossings_table(project / "crossings.toml", project / "logs", benches, corners, root=project)


def lines_of(text, corner, row):
    return [line.split() for line in text.splitlines() if line.split()[:2] == [corner, row]]


# ----------------------------------------------------------------------------
# Printed lines
# ----------------------------------------------------------------------------
def test_parse_known_answer():
    found = crossings.parse_lines(COMPARATOR_MET)
    assert set(found) == {"comparator_decision", "comparator_hold"}
    assert float(found["comparator_decision"]["value"]) == pytest.approx(4.27764)
    assert found["comparator_hold"]["limit"] == "at least 10"
    assert found["comparator_decision"]["limit"] == "at most 8"
    assert found["comparator_hold"]["status"] == "met"
    assert found["comparator_hold"]["unit"] == "ns"


def test_parse_unitless_and_spread():
    found = crossings.parse_lines("row comparator_wrong, missed: 2 (at most 0) at sf; 3 values from 0 to 2, 1 outside\n")
    assert found["comparator_wrong"]["status"] == "missed"
    assert found["comparator_wrong"]["unit"] == ""
    assert float(found["comparator_wrong"]["value"]) == 2


@pytest.mark.parametrize("line", [
    "row comparator_hold, met on the schematic: ns (at least 10) at ff_low",
    "row comparator_hold, met on the schematic: fast ns (at least 10) at ff_low",
    "row comparator_hold, passed: 18.1 ns (at least 10) at ff_low",
    "row comparator_hold",
])
def test_parse_garbled_row_fails(line):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_lines(line)


def test_limit_text_keeps_its_side():
    assert crossings.limit_text({"max": 8}) == "at most 8"
    assert crossings.limit_text({"min": 10}) == "at least 10"
    assert crossings.limit_text({"min": 0.93, "max": 2}) == "at least 0.93, at most 2"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def test_table_known_answer(project):
    write_run(project, "comparator", "ff_low", COMPARATOR_MET, 0)
    write_run(project, "comparator", "ss_high", COMPARATOR_MISSED, 1)
    text, failed = table(project, ["comparator"], ["ff_low", "ss_high"])

    assert not failed
    assert lines_of(text, "ff_low", "comparator_decision") == [
        ["ff_low", "comparator_decision", "4.278", "at", "most", "8", "ns", "met"]]
    assert lines_of(text, "ff_low", "comparator_hold") == [
        ["ff_low", "comparator_hold", "18.14", "at", "least", "10", "ns", "met"]]
    assert lines_of(text, "ss_high", "comparator_hold") == [
        ["ss_high", "comparator_hold", "7.25", "at", "least", "10", "ns", "missed"]]
    assert lines_of(text, "ff_low", "ff") == [["ff_low", "ff", "1.62", "105", "low"]]
    assert lines_of(text, "ss_high", "ss") == [["ss_high", "ss", "1.98", "0", "high"]]
    assert "4 row figures, 2 missed, 0 failed." in text


def test_rows_of_an_included_file(project):
    write_run(project, "tracking", "ff_low", "row tracking, met on the schematic: 0.0143 LSB (at most 0.5) at ff_low\n", 0)
    text, failed = table(project, ["tracking"], ["ff_low"])
    assert not failed
    assert lines_of(text, "ff_low", "tracking") == [["ff_low", "tracking", "0.0143", "at", "most", "0.5", "LSB", "met"]]


def test_crashed_run_fails_every_row_with_its_reason(project):
    write_run(project, "comparator", "ss_high", COMPARATOR_CRASHED, 1)
    text, failed = table(project, ["comparator"], ["ss_high"])
    assert failed
    for row, limit in (("comparator_decision", "at most 8"), ("comparator_hold", "at least 10")):
        [line] = [line for line in text.splitlines() if line.split()[:2] == ["ss_high", row]]
        assert limit in line
        assert "failed: 1 of 1 runs gave no value" in line and "no such vector slow060" in line


def test_signoff_error_fails_the_run(project):
    write_run(project, "dac", "ff_low", "SIGNOFF ERROR: there is no corner ff_low; there are tt\n", 2)
    text, failed = table(project, ["dac"], ["ff_low"])
    assert failed
    assert "failed: there is no corner ff_low" in text


@pytest.mark.parametrize("code", [0, 1, 124])
def test_silent_run_fails(project, code):
    write_run(project, "dac", "ff_low", "", code)
    text, failed = table(project, ["dac"], ["ff_low"])
    assert failed
    assert "dac_settle" in text and "failed:" in text


def test_missing_log_fails(project):
    write_run(project, "comparator", "ff_low", COMPARATOR_MET, 0)
    text, failed = table(project, ["comparator", "dac"], ["ff_low"])
    assert failed
    assert lines_of(text, "ff_low", "comparator_hold")[0][-1] == "met"
    assert "failed: no log or exit status" in [line for line in text.splitlines() if "dac_settle" in line][0]


def test_row_not_printed_fails(project):
    write_run(project, "comparator", "ff_low", COMPARATOR_MET.replace("row comparator_hold", "comparator_hold"), 0)
    text, failed = table(project, ["comparator"], ["ff_low"])
    assert failed
    assert "failed: no row line printed" in [line for line in text.splitlines() if "comparator_hold" in line][0]


@pytest.mark.parametrize("log, code", [
    (COMPARATOR_MET.replace("18.1402", "18.1.402"), 0),
    (COMPARATOR_MET, "zero"),
    (COMPARATOR_MET, 1),
])
def test_garbled_run_fails(project, log, code):
    write_run(project, "comparator", "ff_low", log, code)
    text, failed = table(project, ["comparator"], ["ff_low"])
    assert failed
    for row in ("comparator_decision", "comparator_hold"):
        [line] = [line for line in text.splitlines() if line.split()[:2] == ["ff_low", row]]
        assert "failed:" in line


def test_unknown_corner_fails(project):
    with pytest.raises(crossings.CrossingsError):
        table(project, ["comparator"], ["ff_cold"])


def test_exit_status_and_table_file(project, capsys):
    write_run(project, "comparator", "ff_low", COMPARATOR_MET, 0)
    output = project / "out" / "table.rst"
    arguments = [str(project / "crossings.toml"), str(project / "logs"), str(output), "--benches", "comparator",
                 "--corners", "ff_low"]
    crossings.ROOT = project
    try:
        assert crossings.main(arguments) == 0
        write_run(project, "comparator", "ff_low", COMPARATOR_CRASHED, 1)
        assert crossings.main(arguments) == 1
    finally:
        crossings.ROOT = ROOT
    assert "failed:" in output.read_text()
    assert "failed:" in capsys.readouterr().out
