# ----------------------------------------------------------------------------
# test_logic_power.py  logic power from simulated activity
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from arolla import logic_power as lp

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCOPE = "arolla_sar_gate_tb/dut"

# known answers of the stored report_power table, in W
SEQUENTIAL = 6.070879e-05
COMBINATIONAL = 2.728108e-05
CLOCK = 4.284201e-05
TOTAL = 1.308319e-04


@pytest.fixture
def power_text():
    return (CASES / "logic_power.rpt").read_text()


@pytest.fixture
def ports_text():
    return (CASES / "logic_ports.rpt").read_text()


class Densities:
    """Toggle rates by name, in place of a VCD."""

    def __init__(self, rates):
        self.rates = rates

    def density(self, name):
        return self.rates[name]


# ----------------------------------------------------------------------------
# report_power table
# ----------------------------------------------------------------------------
def test_power_groups_known_answer(power_text):
    rows = lp.power_table(power_text)
    assert rows["Sequential"][3] == pytest.approx(SEQUENTIAL, rel=1e-6)
    assert rows["Combinational"][3] == pytest.approx(COMBINATIONAL, rel=1e-6)
    assert rows["Clock"][3] == pytest.approx(CLOCK, rel=1e-6)
    assert rows["Total"][3] == pytest.approx(TOTAL, rel=1e-6)
    assert rows["Clock"][:3] == pytest.approx((2.208715e-05, 2.075479e-05, 7.093633e-11), rel=1e-6)


def test_split_known_answer(power_text):
    # without port nets: clock tree is the Clock group, registers the Sequential one
    figures = lp.split(lp.power_table(power_text), 0.0, 0.0)
    assert figures["clock_tree_uw"] == pytest.approx(42.84201, abs=1e-4)
    assert figures["registers_uw"] == pytest.approx(60.70879, abs=1e-4)
    assert figures["rest_uw"] == pytest.approx(27.28108, abs=1e-4)
    assert figures["total_uw"] == pytest.approx(130.8319, abs=1e-4)


def test_port_nets_go_to_their_groups(power_text):
    figures = lp.split(lp.power_table(power_text), 2e-6, 0.5e-6)
    assert figures["clock_tree_uw"] == pytest.approx(44.84201, abs=1e-4)
    assert figures["registers_uw"] == pytest.approx(60.70879, abs=1e-4)
    assert figures["rest_uw"] == pytest.approx(27.78108, abs=1e-4)
    assert figures["total_uw"] == pytest.approx(133.3319, abs=1e-4)
    assert (figures["clock_port_uw"], figures["data_ports_uw"]) == pytest.approx((2.0, 0.5))


def test_swapped_groups_change_the_split(power_text):
    swapped = (power_text.replace("Sequential ", "@").replace("Clock      ", "Sequential ")
               .replace("@", "Clock      "))
    figures = lp.split(lp.power_table(swapped), 0.0, 0.0)
    assert figures["clock_tree_uw"] == pytest.approx(60.70879, abs=1e-4)
    assert figures["registers_uw"] == pytest.approx(42.84201, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    ("4.284201e-05  32.7%", "4.28x201e-05  32.7%"),               # garbled total
    ("6.070879e-05  46.4%", "6.070879e-05"),                     # share missing
    ("(Watts)", "(mW)"),                                         # other unit
    ("Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", ""),
    ("Total                9.103084e-05", "Sum                  9.103084e-05"),
    ("                            69.6%        30.4%         0.0%\n", ""),   # cut short
    ("Clock ", "Clock tree "),
])
def test_garbled_power_table_fails(power_text, old, new):
    assert old in power_text
    with pytest.raises(lp.LogicPowerError):
        lp.power_table(power_text.replace(old, new))


def test_missing_or_empty_power_table_fails(power_text, tmp_path):
    with pytest.raises(lp.LogicPowerError):
        lp.power_table("")
    with pytest.raises(lp.LogicPowerError):
        lp.power_table("Error: no design\n" + power_text)
    with pytest.raises(lp.LogicPowerError):
        lp.read(tmp_path / "power.rpt")


def test_groups_that_do_not_add_up_fail(power_text):
    # Clock doubled in its row, which then no longer adds to the Total row
    doubled = power_text.replace(
        "Clock                2.208715e-05 2.075479e-05 7.093633e-11 4.284201e-05",
        "Clock                4.417430e-05 4.150958e-05 1.418727e-10 8.568402e-05")
    with pytest.raises(lp.LogicPowerError):
        lp.power_table(doubled)
    # a row whose parts miss its own total
    with pytest.raises(lp.LogicPowerError):
        lp.power_table(power_text.replace("1.607403e-05 1.068728e-09 2.728108e-05",
                                          "1.607403e-05 1.068728e-09 5.456216e-05"))


def test_a_split_that_does_not_add_up_fails(power_text):
    rows = lp.power_table(power_text)
    rows["Total"] = (0.0, 0.0, 0.0, 2 * TOTAL)
    with pytest.raises(lp.LogicPowerError):
        lp.split(rows, 0.0, 0.0)


# ----------------------------------------------------------------------------
# Input port nets
# ----------------------------------------------------------------------------
def test_port_net_capacitance(ports_text):
    caps, clocks = lp.port_nets(ports_text)
    assert clocks == {"clk"}
    assert caps["clk"] == pytest.approx(0.019007e-12, rel=1e-6)      # larger of 0.018047-0.019007
    assert caps["cmp_p"] == pytest.approx(0.003818e-12, rel=1e-6)
    assert sorted(caps) == ["clk", "cmp_n", "cmp_p", "rst_n"]


def test_port_power_known_answer(ports_text):
    caps, clocks = lp.port_nets(ports_text)
    rates = Densities({"clk": 5.6e7, "cmp_p": 2.0e7, "cmp_n": 0.0, "rst_n": 0.0})
    clock, data = lp.port_power(caps, clocks, rates, 1.8)
    # C V^2 density / 2: 19.007 fF at 1.8 V and 56 M toggles a second
    assert clock == pytest.approx(1.724315e-6, rel=1e-5)
    assert data == pytest.approx(1.237032e-7, rel=1e-5)


def test_garbled_port_report_fails(ports_text):
    with pytest.raises(lp.LogicPowerError):
        lp.port_nets(ports_text.replace("Net clk", "Net of clk"))
    with pytest.raises(lp.LogicPowerError):
        lp.port_nets(ports_text.replace("Total capacitance: 0.018047-0.019007", "Total capacitance: n/a"))
    with pytest.raises(lp.LogicPowerError):
        lp.port_nets("")


# ----------------------------------------------------------------------------
# VCD
# ----------------------------------------------------------------------------
def test_vcd_toggles_and_vector_bits():
    vcd = lp.read_vcd(CASES / "logic_clock_35714.vcd", SCOPE)
    assert vcd.signal("clk").toggles() == 8
    assert vcd.span_s() == pytest.approx(4 * 35.714e-9, rel=1e-9)
    # b1 sets bit 0 alone; the first value is no toggle
    assert vcd.signal("dn[0]").toggles() == 2
    assert vcd.signal("dn[9]").toggles() == 1
    assert vcd.signal("dn[1]").toggles() == 0
    assert vcd.duty("clk") == pytest.approx(0.5, abs=1e-4)


def test_full_width_copy(tmp_path):
    lp.full_width(CASES / "logic_clock_35714.vcd", tmp_path / "full.vcd")
    text = (tmp_path / "full.vcd").read_text()
    assert "b0000000001 #" in text and "b1 #" not in text
    copy = lp.read_vcd(tmp_path / "full.vcd", SCOPE)
    assert copy.signal("dn[0]").toggles() == 2 and copy.signal("dn[9]").toggles() == 1


def test_vcd_period_equal_to_the_sdc():
    vcd = lp.read_vcd(CASES / "logic_clock_35714.vcd", SCOPE)
    assert lp.check_clock(vcd, 35.714) == 4


@pytest.mark.parametrize("case", ["logic_clock_35713.vcd", "logic_clock_35715.vcd"])
def test_vcd_period_off_by_a_picosecond_fails(case):
    vcd = lp.read_vcd(CASES / case, SCOPE)
    with pytest.raises(lp.LogicPowerError):
        lp.check_clock(vcd, 35.714)


@pytest.mark.parametrize("period", [35.713, 35.715])
def test_sdc_period_other_than_the_vcd_fails(period):
    vcd = lp.read_vcd(CASES / "logic_clock_35714.vcd", SCOPE)
    with pytest.raises(lp.LogicPowerError):
        lp.check_clock(vcd, period)


def test_dump_of_part_of_a_period_fails(tmp_path):
    text = (CASES / "logic_clock_35714.vcd").read_text()
    path = tmp_path / "cut.vcd"
    path.write_text(text[:text.index("#178570")])
    with pytest.raises(lp.LogicPowerError):
        lp.check_clock(lp.read_vcd(path, SCOPE), 35.714)


def test_dump_window_against_the_bench():
    vcd = lp.read_vcd(CASES / "logic_clock_35714.vcd", SCOPE)
    counts = {"dump_start_ps": 35714, "dump_stop_ps": 178570, "conversions": 2, "cycles_per_conversion": 2}
    lp.check_window(vcd, counts, 35.714)
    for key, value in (("conversions", 3), ("cycles_per_conversion", 3), ("dump_start_ps", 0)):
        with pytest.raises(lp.LogicPowerError):
            lp.check_window(vcd, dict(counts, **{key: value}), 35.714)


def test_missing_or_garbled_vcd_fails(tmp_path):
    with pytest.raises(lp.LogicPowerError):
        lp.read_vcd(tmp_path / "gate.vcd", SCOPE)
    with pytest.raises(lp.LogicPowerError):
        lp.read_vcd(CASES / "logic_clock_35714.vcd", "arolla_sar_gate_tb/other")
    path = tmp_path / "bad.vcd"
    path.write_text((CASES / "logic_clock_35714.vcd").read_text().replace("#89285", "#89e85"))
    with pytest.raises(lp.LogicPowerError):
        lp.read_vcd(path, SCOPE)


def test_activity_other_than_the_vcd_fails():
    vcd = lp.read_vcd(CASES / "logic_clock_35714.vcd", SCOPE)
    rate = 8 / (4 * 35.714e-9)
    good = [("port", "clk", rate, 0.5, "clock"), ("pin", "dn[0]", 2 / (4 * 35.714e-9), 0.5, "vcd")]
    assert lp.check_activities(good, vcd) == 2
    with pytest.raises(lp.LogicPowerError):
        lp.check_activities([("port", "clk", rate / 2, 0.5, "clock")], vcd)
    with pytest.raises(lp.LogicPowerError):
        lp.check_activities([("port", "clk", rate, 0.1, "clock")], vcd)
    with pytest.raises(lp.LogicPowerError):
        lp.check_activities([("pin", "u1/CLK", rate, 0.5, "clock")], vcd)


def test_activity_listing():
    rows = lp.activity_rows("port clk 5.60004e+07 0.500 clock\npin _354_/A_N 0.00000e+00 1.000 vcd\n")
    assert rows[1] == ("pin", "_354_/A_N", 0.0, 1.0, "vcd")
    with pytest.raises(lp.LogicPowerError):
        lp.activity_rows("port clk 5.6e+07 clock\n")
    with pytest.raises(lp.LogicPowerError):
        lp.activity_rows("")


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------
def test_bench_counts():
    counts = lp.check_bench((CASES / "logic_gate.log").read_text())
    assert counts["conversions"] == 40 and counts["cycles_per_conversion"] == 14
    assert (counts["dump_start_ps"], counts["dump_stop_ps"]) == (1160705, 21160545)


@pytest.mark.parametrize("old, new", [
    ("wrong_codes = 0", "wrong: dout 0000000001 at 300.000 ns, expected 2\nwrong_codes = 1"),
    ("unknown_outputs = 0", "unknown_outputs = 2"),
    ("conversions = 40", "conversions = 19"),
    ("codes = 40", "codes = 12"),
    ("wrong_codes = 0\n", ""),
    ("wrong_codes = 0", "wrong_codes = none"),
    ("unknown_outputs = 0", "unknown_outputs = 0\nunknown_outputs = 0"),
])
def test_a_wrong_or_missing_count_fails(old, new):
    text = (CASES / "logic_gate.log").read_text()
    assert old in text
    with pytest.raises(lp.LogicPowerError):
        lp.check_bench(text.replace(old, new))


def rtl_run(tmp_path, patch=None):
    """The gate-level bench in Icarus on the RTL, with the kit's models for any kit cell it holds."""
    rtl = tmp_path / "rtl" / "arolla_sar.sv"
    rtl.parent.mkdir()
    shutil.copy(ROOT / "rtl" / "arolla_sar.sv", rtl)
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    return lp.simulate([rtl, *lp.kit_models()], tmp_path)


def test_bench_on_the_rtl_passes_its_checks(tmp_path):
    text, vcd_path = rtl_run(tmp_path)
    counts = lp.check_bench(text)
    assert counts["conversions"] == 40
    vcd = lp.read_vcd(vcd_path, SCOPE)
    assert lp.check_clock(vcd, lp.sdc_period_ns(lp.read(lp.SDC))) == 40 * counts["cycles_per_conversion"]
    lp.check_window(vcd, counts, 35.714)


def test_a_wrong_code_of_the_logic_fails(tmp_path):
    text, _ = rtl_run(tmp_path, ROOT / "tests" / "faults" / "logic_weight_w9.patch")
    assert "wrong: dout" in text
    with pytest.raises(lp.LogicPowerError, match="wrong codes"):
        lp.check_bench(text)


def test_a_logic_that_never_samples_fails(tmp_path):
    text, _ = lp.simulate([CASES / "logic_stuck_sar.v"], tmp_path)
    with pytest.raises(lp.LogicPowerError, match="stalled"):
        lp.check_bench(text)


# ----------------------------------------------------------------------------
# Sources of the flow run
# ----------------------------------------------------------------------------
@pytest.fixture
def project(tmp_path):
    root, flow = tmp_path / "project", tmp_path / "project" / "build" / "flow"
    for name in lp.SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    flow.mkdir(parents=True)
    listing = subprocess.run(["sha256sum", *lp.SOURCES], cwd=root, capture_output=True, text=True, check=True)
    (flow / lp.STAMP).write_text(listing.stdout)
    return root, flow


def test_stamp_of_the_same_sources_passes(project):
    root, flow = project
    lp.check_sources(flow, root)


def test_missing_stamp_fails(project):
    root, flow = project
    (flow / lp.STAMP).unlink()
    with pytest.raises(lp.LogicPowerError, match="make flow"):
        lp.check_sources(flow, root)
    with pytest.raises(lp.LogicPowerError, match="make flow"):
        lp.check_sources(root / "build" / "nowhere", root)


def test_changed_source_fails(project):
    root, flow = project
    sdc = root / "flow" / "arolla_sar.sdc"
    sdc.write_text(sdc.read_text().replace("set period 35.714", "set period 35.000"))
    with pytest.raises(lp.LogicPowerError, match="arolla_sar.sdc"):
        lp.check_sources(flow, root)


def test_stamp_of_other_files_fails(project):
    root, flow = project
    stamp = flow / lp.STAMP
    stamp.write_text("".join(line + "\n" for line in stamp.read_text().splitlines()[:-1]))
    with pytest.raises(lp.LogicPowerError):
        lp.check_sources(flow, root)
    stamp.write_text("not a listing\n")
    with pytest.raises(lp.LogicPowerError):
        lp.check_sources(flow, root)


# ----------------------------------------------------------------------------
# Project inputs
# ----------------------------------------------------------------------------
def test_sdc_period():
    assert lp.sdc_period_ns(lp.read(lp.SDC)) == 35.714
    with pytest.raises(lp.LogicPowerError):
        lp.sdc_period_ns("create_clock -name clk -period 35.714 [get_ports clk]\n")
    with pytest.raises(lp.LogicPowerError):
        lp.sdc_period_ns("set period 35.714\nset period 30\ncreate_clock -period $period [get_ports clk]\n")


def test_typical_liberty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    assert lp.typical_liberty(lp.read(lp.CONFIG)) == [
        Path("/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")]
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(lp.LogicPowerError):
        lp.typical_liberty(lp.read(lp.CONFIG))


def test_supply_voltage():
    liberty = lp.typical_liberty(lp.read(lp.CONFIG))[0]
    assert lp.supply_voltage(liberty) == 1.8


def test_measure_without_a_flow_run_fails(tmp_path):
    with pytest.raises(lp.LogicPowerError, match="make flow"):
        lp.measure(tmp_path / "flow", tmp_path / "work")
