# ----------------------------------------------------------------------------
# test_logic_bench.py  counts read from the logic testbenches' logs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

NAMES = ("failures", "checks")

GOOD = """\
conversions = 3082
checks = 604590
failures = 0
arolla_sar_tb.sv:248: $finish called at 1542469803 (1ps)
"""

FAILING = """\
failed: dout at 1250.000 ns, cycle 0: samp 1 clkc 1 dp 0000000000 dn 0000000000 dout 514 valid 1
failed: dout at 1267.857 ns, cycle 0: samp 1 clkc 1 dp 0000000000 dn 0000000000 dout 514 valid 1
checks = 604590
failures = 42896
"""


def test_a_good_log_gives_its_counts():
    assert logic.parse_counts(GOOD, NAMES) == {"failures": 0, "checks": 604590}


def test_failures_are_counted_not_refused():
    counts = logic.parse_counts(FAILING, NAMES)
    assert counts["failures"] == 42896
    assert counts["checks"] == 604590


def test_reset_counts():
    text = "checks = 1122\nunknown_outputs = 3\n"
    assert logic.parse_counts(text, ("unknown_outputs", "checks")) == {"unknown_outputs": 3, "checks": 1122}


@pytest.mark.parametrize("text", [
    "checks = 604590\n",                                   # failures line missing
    "",                                                    # empty log
    "checks = 604590\nfailures = 0\nfailures = 0\n",       # printed twice
])
def test_a_missing_or_repeated_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_counts(text, NAMES)


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "", "0x10", "12 34"])
def test_a_garbled_count_fails(value):
    with pytest.raises(logic.BenchError):
        logic.parse_counts(f"checks = 604590\nfailures = {value}\n", NAMES)


def test_zero_checks_fail():
    with pytest.raises(logic.BenchError):
        logic.parse_counts("checks = 0\nfailures = 0\n", NAMES)
