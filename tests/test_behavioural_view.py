# ----------------------------------------------------------------------------
# test_behavioural_view.py  behavioural view against the conversion model
# ----------------------------------------------------------------------------
import re
import shutil
import struct
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from arolla.transfer import ideal_code
from model import converter

ROOT = Path(__file__).resolve().parent.parent
VIEW = ROOT / "views" / "arolla_adc.sv"
TESTBENCH = ROOT / "views" / "arolla_adc_tb.sv"
LOGIC = ROOT / "rtl" / "arolla_sar.sv"

SEED = 28_2024
LSB = converter.LSB
COMMON_MODE = converter.COMMON_MODE
NOMINAL = 1.8
REFERENCE = 1.2
ALPHA = 0.966
TRIM_STEP = 0.52e-3                 # the view's default, volts a code
DECISION_NS = 5.0                   # the view's default
BITS = 11                           # dout and valid
RUN_TIMEOUT_S = 60
ROUNDING_LSB = 1e-9                 # doubles' reach on a transition

# rising edges from one valid to the next, and from the release of rst_n to
# the first valid: the first conversion starts at the first edge after release
# and ends with valid low, so valid first rises at the end of the second
FRAME_EDGES = 14
FIRST_VALID_EDGES = 2 * FRAME_EDGES + 1

# views of the testbench, in its order
REFERENCE_VIEW, ATTENUATED, TRIMMED_LOW, TRIMMED_HIGH, SUPPLIED = range(5)
VIEWS = 5

ROW = re.compile(
    r"^row (\d+) reset (\d) edges (\d+) checks (\d+) unknown((?: \d+){5}) highs((?: \d+){5})"
    r" valid((?: [01xXzZ]){5}) code((?: (?:\d+|[xXzZ])){5})$")


@dataclass
class Row:
    x: float                        # nominal LSB
    reset: bool = False
    vdda: float = NOMINAL
    vddd: float = NOMINAL
    vref: float = REFERENCE
    powered: bool = True            # supplied view within its ranges and its state known


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def level_rows():
    """Seeded levels across and beyond full scale, on and beside the transitions."""
    generator = np.random.default_rng(SEED)
    levels = [0.0]
    levels += list(generator.uniform(-560.0, 560.0, 120))

    # transitions of alpha 1 and of ALPHA, on them and 0.001 LSB either side
    for scale in (1.0, ALPHA):
        for code in generator.choice(np.arange(-511, 512), 25, replace=False):
            for shift in (0.0, -1e-3, 1e-3):
                levels.append(code * scale + shift)

    # full scale and beyond
    levels += [-600.0, -560.0, -530.0, -512.5, -512.0, -511.999, -511.0, -0.001, 0.001,
               510.999, 511.0, 511.001, 511.5, 512.0, 530.0, 560.0, 600.0,
               -512 * ALPHA, -511 * ALPHA - 0.001, 511 * ALPHA, 511 * ALPHA + 0.001]

    rows = [Row(x, reset=index == 0) for index, x in enumerate(levels)]

    # a reset in mid-run
    rows.insert(100, Row(-37.3, reset=True))
    return rows


# just below and just above a transition, for the trim
TRIM_LEVELS = (-300.05, -299.95, -3.05, -2.95, 249.95, 250.05)


def supply_rows():
    """Supplies of the last view out of range, each followed by a reset."""
    return [
        Row(123.4, reset=True),
        Row(-45.6, vdda=1.5, powered=False),
        Row(-45.6, reset=True),
        Row(77.7, vddd=2.1, powered=False),
        Row(77.7, powered=False),                       # logic state lost until reset
        Row(77.7, reset=True),
        Row(-200.2, vref=0.9, powered=False),
        Row(-200.2, reset=True),
        Row(310.7, vdda=1.62, vddd=1.98),
        Row(310.7, vdda=1.60, powered=False),
        Row(310.7, reset=True),
        Row(300.3, vref=1.25),                          # steps scale with vref
    ]


def stimulus():
    rows = level_rows() + [Row(x) for x in TRIM_LEVELS] + supply_rows()
    volts = np.array([row.x * LSB for row in rows])
    vinp = COMMON_MODE + volts / 2
    vinn = COMMON_MODE - volts / 2
    return rows, vinp, vinn


def hex_bits(value):
    return struct.pack(">d", float(value)).hex()


def write_levels(path, rows, vinp, vinn):
    lines = [f"{hex_bits(p)} {hex_bits(n)} {hex_bits(row.vdda)} {hex_bits(row.vddd)} {hex_bits(row.vref)} "
             f"{int(row.reset)}" for row, p, n in zip(rows, vinp, vinn)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def parse_code(token):
    return int(token) if token.isdigit() else None


def parse(text, count):
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            assert match, f"unparsed line: {line}"
            index, reset, edges, checks = map(int, match.group(1, 2, 3, 4))
            assert index == len(rows), f"row {index} out of order"
            rows.append({
                "reset": bool(reset),
                "edges": edges,
                "checks": checks,
                "unknown": [int(value) for value in match.group(5).split()],
                "highs": [int(value) for value in match.group(6).split()],
                "valid": [value if value in "01" else None for value in match.group(7).split()],
                "code": [parse_code(value) for value in match.group(8).split()],
            })
    figures = {}
    for name in ("comparisons", "decision_min_ns", "decision_max_ns", "not_cleared", "not_held", "rows"):
        found = re.findall(rf"(?m)^{name} = ([0-9.]+)$", text)
        assert len(found) == 1, f"'{name} = ...' printed {len(found)} times"
        figures[name] = float(found[0])
    assert figures["rows"] == count == len(rows), f"{len(rows)} rows printed, {count} written"
    return rows, figures


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for source in (VIEW, TESTBENCH, LOGIC):
        assert source.is_file(), f"{source.relative_to(ROOT)} is missing"
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"

    folder = tmp_path_factory.mktemp("view")
    rows, vinp, vinn = stimulus()
    write_levels(folder / "levels.txt", rows, vinp, vinn)

    binary = folder / "arolla_adc_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", f"-Parolla_adc_tb.ALPHA={ALPHA!r}", "-o", str(binary),
                               str(TESTBENCH), str(VIEW), str(LOGIC)],
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"

    result = subprocess.run(["vvp", "-n", str(binary), f"+levels={folder / 'levels.txt'}"],
                            capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    assert result.returncode == 0, f"vvp failed:\n{result.stdout[-2000:]}{result.stderr}"
    errors = [line for line in result.stdout.splitlines() if line.startswith("error")]
    assert not errors, errors
    printed, figures = parse(result.stdout, len(rows))
    return rows, vinp - vinn, printed, figures


# ----------------------------------------------------------------------------
# Expected codes
# ----------------------------------------------------------------------------
def model_codes(difference):
    """Codes of the ideal converter of model/converter.py, view by view."""
    trimmed = replace(converter.ideal(1.0), trim_step=TRIM_STEP)
    return {
        REFERENCE_VIEW: converter.convert(difference, converter.ideal(1.0)),
        ATTENUATED: converter.convert(difference, converter.ideal(ALPHA)),
        TRIMMED_LOW: converter.convert(difference, trimmed, trim=0),
        TRIMMED_HIGH: converter.convert(difference, trimmed, trim=63),
    }


def formula_arguments(difference):
    """x / alpha with the trip point moved by (trim - 32) trim steps, for ceil(...) + 512."""
    x = difference / LSB
    shift = TRIM_STEP / LSB
    return {
        REFERENCE_VIEW: x,
        ATTENUATED: x / ALPHA,
        TRIMMED_LOW: x - 32 * shift,
        TRIMMED_HIGH: x + 31 * shift,
    }


def formula_accepts(argument, code):
    """ceil(argument) + 512, or either neighbour of a transition within the rounding of doubles.

    An input on a transition leaves a residue of a few ulp at one comparison, whose sign is
    the rounding's, so the model and the view may take the code above.
    """
    codes = {ideal_code(argument - ROUNDING_LSB), ideal_code(argument + ROUNDING_LSB)}
    return code in codes


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_codes_match_the_model(run):
    rows, difference, printed, _ = run
    expected = model_codes(difference)
    wrong = []
    for view, codes in expected.items():
        for index, (row, code) in enumerate(zip(printed, codes)):
            if row["code"][view] != int(code):
                wrong.append((view, index, rows[index].x, row["code"][view], int(code)))
    assert not wrong, f"{len(wrong)} codes differ from the model (view, row, x, view's, model's): {wrong[:10]}"


def test_codes_match_the_formula(run):
    rows, difference, printed, _ = run
    wrong = []
    for view, arguments in formula_arguments(difference).items():
        for index, (row, argument) in enumerate(zip(printed, arguments)):
            if not formula_accepts(argument, row["code"][view]):
                wrong.append((view, index, rows[index].x, row["code"][view], ideal_code(argument)))
    assert not wrong, f"{len(wrong)} codes differ from ceil(x / alpha) + 512: {wrong[:10]}"


def test_transitions_are_in_the_stimulus(run):
    _, difference, _, _ = run
    arguments = formula_arguments(difference)
    for view in (REFERENCE_VIEW, ATTENUATED):
        on = [value for value in arguments[view] if abs(value - round(value)) < ROUNDING_LSB]
        near = [value for value in arguments[view] if 1e-4 < abs(value - round(value)) < 1e-2]
        assert len(on) >= 20 and len(near) >= 40, f"view {view}: {len(on)} on, {len(near)} beside"


def test_stimulus_covers_the_range(run):
    rows, _, printed, _ = run
    codes = [row["code"][REFERENCE_VIEW] for row in printed]
    assert 0 in codes and 1023 in codes
    assert len(set(codes)) > 150
    assert sum(row.x > 512 for row in rows) >= 3 and sum(row.x < -512 for row in rows) >= 3


def test_no_unknown_output_after_reset(run):
    rows, _, printed, _ = run
    for index, row in enumerate(printed):
        assert row["checks"] >= FRAME_EDGES * 2, f"row {index}: {row['checks']} checks"
        views = range(VIEWS) if rows[index].powered else range(SUPPLIED)
        for view in views:
            assert row["unknown"][view] == 0, f"row {index}, view {view}: {row['unknown'][view]} unknown bits"
            assert row["valid"][view] == "1", f"row {index}, view {view}: valid {row['valid'][view]}"


def test_valid_once_a_conversion(run):
    rows, _, printed, _ = run
    for index, row in enumerate(printed):
        assert row["edges"] == (FIRST_VALID_EDGES if rows[index].reset else FRAME_EDGES), \
            f"row {index}: valid after {row['edges']} rising edges"
        views = range(VIEWS) if rows[index].powered else range(SUPPLIED)
        for view in views:
            assert row["highs"][view] == 1, f"row {index}, view {view}: valid high {row['highs'][view]} times"


def test_first_conversion_after_reset_has_no_valid(run):
    rows, _, printed, _ = run
    resets = [index for index, row in enumerate(rows) if row.reset]
    assert len(resets) >= 5
    for index in resets:
        # one valid in 29 edges: the first conversion ended at edge 15 with valid low
        assert printed[index]["edges"] == FIRST_VALID_EDGES
        assert printed[index]["highs"][REFERENCE_VIEW] == 1


def test_trim_moves_the_code(run):
    rows, difference, printed, _ = run
    shift = TRIM_STEP / LSB
    for index, row in enumerate(rows):
        if row.x not in TRIM_LEVELS:
            continue
        centre, low, high = (printed[index]["code"][view] for view in (REFERENCE_VIEW, TRIMMED_LOW, TRIMMED_HIGH))
        assert centre == ideal_code(row.x)
        assert high == ideal_code(row.x + 31 * shift) > centre, f"x {row.x}: trim 63 gives {high}, 32 gives {centre}"
        assert low == ideal_code(row.x - 32 * shift) < centre, f"x {row.x}: trim 0 gives {low}, 32 gives {centre}"


def test_trim_levels_sit_beside_a_transition():
    for below, above in zip(TRIM_LEVELS[::2], TRIM_LEVELS[1::2]):
        assert above - below == pytest.approx(0.1)
        assert ideal_code(above) == ideal_code(below) + 1


def test_supplies_out_of_range_give_unknown_outputs(run):
    rows, difference, printed, _ = run
    unpowered = [index for index, row in enumerate(rows) if not row.powered]
    assert len(unpowered) >= 5
    for index in unpowered:
        row = printed[index]
        assert row["unknown"][SUPPLIED] == BITS * row["checks"], \
            f"row {index}: {row['unknown'][SUPPLIED]} of {BITS * row['checks']} output bits unknown"
        assert row["code"][SUPPLIED] is None and row["valid"][SUPPLIED] is None


def test_supplied_view_converts_in_range(run):
    rows, difference, printed, _ = run
    for index, row in enumerate(rows):
        if not row.powered:
            continue
        argument = difference[index] / LSB * REFERENCE / row.vref
        assert formula_accepts(argument, printed[index]["code"][SUPPLIED]), \
            f"row {index}: vdda {row.vdda}, vref {row.vref}, code {printed[index]['code'][SUPPLIED]}"
    assert any(row.vref != REFERENCE and row.powered for row in rows)


def test_comparator_timing(run):
    _, _, _, figures = run
    assert figures["comparisons"] > 11 * 300
    assert figures["decision_min_ns"] == pytest.approx(DECISION_NS, abs=1e-3)
    assert figures["decision_max_ns"] == pytest.approx(DECISION_NS, abs=1e-3)
    assert figures["not_cleared"] == 0
    assert figures["not_held"] == 0


def test_a_garbled_row_line_fails():
    with pytest.raises(AssertionError):
        parse("row 0 reset 1 edges 29 checks 60 unknown 0 0 0 0 highs 1 1 1 1 1 valid 1 1 1 1 1 code 1 2 3 4 5\n"
              "rows = 1\n", 1)


def test_a_missing_count_fails():
    with pytest.raises(AssertionError):
        parse("row 0 reset 1 edges 29 checks 60 unknown 0 0 0 0 0 highs 1 1 1 1 1 valid 1 1 1 1 1 code 1 2 3 4 5\n"
              "rows = 1\n", 1)
