# ----------------------------------------------------------------------------
# test_flow_report.py  flow bench's report parsing
# ----------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

from arolla.logic_power import SOURCES, STAMP, LogicPowerError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases"
CORNERS = CASES / "flow_corners.rpt"
ROUTE = CASES / "flow_route.json"


@pytest.fixture
def report():
    return CORNERS.read_text()


@pytest.fixture
def found(report):
    return flow.sections(report)


# known answers
def test_setup_slack_per_corner(found):
    assert flow.corner_slacks(found, "setup") == {"slow": 0.412, "fast": 1.549}


def test_negative_hold_slack_stays_negative(found):
    hold = flow.corner_slacks(found, "hold")
    assert hold == {"slow": 0.795, "fast": -0.037}
    assert flow.worst(hold) == (-0.037, "fast")


def test_worst_corner_in_both_orders():
    assert flow.worst({"slow": 0.2, "fast": 0.9}) == (0.2, "slow")
    assert flow.worst({"slow": 0.9, "fast": 0.2}) == (0.2, "fast")
    assert flow.worst({"fast": -0.5, "slow": 0.1}) == (-0.5, "fast")
    assert flow.worst({"fast": 0.1, "slow": -0.5}) == (-0.5, "slow")


def test_worst_group_within_a_corner(found):
    # path delay 1.250 stands ahead of clk 0.412 in the slow table
    assert flow.group_slacks(flow.section(found, "slow setup slack")) == {"path delay": 1.25, "clk": 0.412}


def test_clock_to_output_is_the_latest_port(found):
    # dp[4] is the latest, below the first row
    assert flow.clock_to_output(found) == (3.208, "dp[4]")


def test_clkc_counts_in_clock_to_output(report):
    late = report.replace("clkc (output)                           2.000    1.291",
                          "clkc (output)                           2.000    4.100")
    assert flow.clock_to_output(flow.sections(late)) == (4.1, "clkc")


def test_worst_paths(found):
    assert flow.worst_path(flow.section(found, "fast hold worst path")) == ("rst_n", "cycle[3]$_SDFF_PN1_")
    assert flow.worst_path(flow.section(found, "fast setup worst path")) == ("clk", "clkc")


def test_route_violations():
    assert flow.route_violations(flow.metrics(ROUTE)) == (2, 1)


# missing input
def test_missing_report(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "7_corners.rpt")
    with pytest.raises(flow.ReportError):
        flow.metrics(tmp_path / "5_2_route.json")


def test_missing_section(report):
    cut = report.replace("fast hold slack", "fast hold report")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(flow.sections(cut), "hold")


def test_missing_output_port(report):
    cut = report.replace("samp (output)", "valid (output)")
    with pytest.raises(flow.ReportError):
        flow.clock_to_output(flow.sections(cut))


def test_empty_slack_table(report):
    cut = report.replace("clk                                     1.549\n", "")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(flow.sections(cut), "setup")


def test_missing_metric():
    values = json.loads(ROUTE.read_text())
    del values["detailedroute__route__drc_errors"]
    with pytest.raises(flow.ReportError):
        flow.route_violations(values)


# garbled input
def test_garbled_slack(report):
    bad = report.replace("clk                                     0.795", "clk                                     0.7g5")
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(flow.sections(bad), "hold")


def test_garbled_endpoint_row(report):
    bad = report.replace("dn[0] (output)                          3.000    2.053    0.947 (MET)",
                         "dn[0] (output)                          3.000    2.053")
    with pytest.raises(flow.ReportError):
        flow.clock_to_output(flow.sections(bad))


def test_garbled_metric():
    values = json.loads(ROUTE.read_text())
    for bad in ("0", None, True, 1.5):
        values["detailedroute__antenna__violating__nets"] = bad
        with pytest.raises(flow.ReportError):
            flow.route_violations(values)


def test_garbled_json(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.ReportError):
        flow.metrics(path)


def test_repeated_section(report):
    with pytest.raises(flow.ReportError):
        flow.sections(report + report)


# power left to the gate-level run
def test_a_power_section_in_the_corner_report_fails(report, found):
    # the stored report is from the flow that still reported power at default activity
    with pytest.raises(flow.ReportError, match="typ power"):
        flow.no_power_claim(found)
    flow.no_power_claim(flow.sections(report[:report.index("\n=====", report.index("slow comparator clock"))]))


# build/flow from other sources
def test_missing_flow_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW", tmp_path / "flow")
    with pytest.raises(LogicPowerError, match="make flow"):
        flow.main()


def test_flow_run_from_other_sources_fails(tmp_path, monkeypatch):
    stamp = "".join(f"{'0' * 64}  {name}\n" for name in SOURCES)
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / STAMP).write_text(stamp)
    monkeypatch.setattr(flow, "FLOW", tmp_path / "flow")
    with pytest.raises(LogicPowerError, match="make flow"):
        flow.main()


def test_flow_and_corner_report_must_agree():
    flow.agree("setup", 0.412, 0.4145)
    with pytest.raises(flow.ReportError):
        flow.agree("setup", 0.412, 0.430)
