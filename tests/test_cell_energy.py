# ----------------------------------------------------------------------------
# test_cell_energy.py  cell energy measurement and Liberty reading
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cell_energy", ROOT / "design" / "cell_energy.py")
energy = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(energy)

LIBERTY = ROOT / "tests" / "cases" / "cell_energy.lib"
DFF = energy.Case("dff", "case_dff", "CLK", "Q")
AND_SHUT = energy.Case("and shut", "case_and", "A", "X")
AND_OPEN = energy.Case("and open", "case_and", "A", "X", output_toggles=True)
NS, FF = 1e-9, 1e-15

# slew a quarter and load three quarters along the stored indexes
SLEW, LOAD, PERIOD = 0.035, 0.0085, 100 * NS


def near(value):
    # pytest.approx alone passes anything within 1e-12 of femtojoules
    return pytest.approx(value, rel=1e-9, abs=0)


def cell_energy(path, case, cells=("case_dff", "case_and"), slew=SLEW):
    liberty = energy.read_liberty(path, cells)
    return energy.liberty_energy(liberty, case, slew, LOAD, 1.8, PERIOD)


def garbled(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# supply energy
def test_constant_current_energy():
    time = np.array([0, 1, 2, 2.5, 3, 4, 10]) * NS
    current = np.full(time.shape, -1e-3)
    assert energy.supply_energy(time, current, 1.8, 2 * NS, 7 * NS) == near(9e-12)


def test_pulse_energy_and_window_edges():
    time = np.array([0, 1, 1.5, 2, 5]) * NS
    current = np.array([0, 0, -2e-3, 0, 0])
    assert energy.supply_energy(time, current, 1.8, 0, 5 * NS) == near(1.8e-12)
    assert energy.supply_energy(time, current, 1.8, 1.25 * NS, 5 * NS) == near(1.575e-12)
    assert energy.supply_energy(time, current, 1.8, 0, 1.75 * NS) == near(1.575e-12)


def test_sinking_source_reads_negative():
    time = np.array([0, 1, 2]) * NS
    assert energy.supply_energy(time, np.full(3, 1e-3), 1.8, 0, 2 * NS) == near(-3.6e-12)


def test_window_outside_run_fails():
    time = np.array([0, 1, 2]) * NS
    with pytest.raises(energy.EnergyError):
        energy.supply_energy(time, np.zeros(3), 1.8, 0, 3 * NS)
    with pytest.raises(energy.EnergyError):
        energy.supply_energy(time, np.zeros(3), 1.8, 2 * NS, 1 * NS)


# slews
def test_rise_and_fall_in_order():
    time = np.array([0, 1, 1.1, 3, 3.2, 5]) * NS
    voltage = np.array([0, 0, 1.8, 1.8, 0, 0])
    rise, fall = energy.slews(time, voltage)
    assert rise == near(0.06 * NS)
    assert fall == near(0.12 * NS)


def test_no_edge_fails():
    with pytest.raises(energy.EnergyError):
        energy.slews(np.array([0, 1, 2]) * NS, np.array([0, 0, 0.0]))


# Liberty
def test_clock_pin_energy():
    supply, drive = cell_energy(LIBERTY, DFF)
    # rise 15 fJ, fall 25 fJ, leakage 10 nW over 100 ns
    assert supply == near(41 * FF)
    assert drive == near(2 * 1.8 ** 2 * FF)


def test_output_arc_counts_only_when_it_toggles():
    # input 1 fJ, leakage 0.5 fJ; output rise 22.5 fJ, fall 5 fJ, load 8.5 fF
    assert cell_energy(LIBERTY, AND_SHUT)[0] == near(1.5 * FF)
    supply, drive = cell_energy(LIBERTY, AND_OPEN)
    assert supply == near((29 + 8.5 * 1.8 ** 2) * FF)
    assert drive == near(1.8 ** 2 * FF)


def test_slew_outside_table_fails():
    with pytest.raises(energy.EnergyError, match="outside"):
        cell_energy(LIBERTY, DFF, slew=0.2)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(energy.EnergyError, match="no Liberty"):
        cell_energy(tmp_path / "none.lib", DFF)
    with pytest.raises(energy.EnergyError, match="no cell"):
        cell_energy(LIBERTY, DFF, cells=("case_nand",))
    with pytest.raises(energy.EnergyError, match="capacitance"):
        cell_energy(garbled(tmp_path, "capacitance : 0.0020000000;", ""), DFF)
    with pytest.raises(energy.EnergyError, match="rise_power"):
        cell_energy(garbled(tmp_path, 'rise_power ("power_inputs_1")', 'rise_energy ("power_inputs_1")'), DFF)


@pytest.mark.parametrize("old, new", [
    ('values("0.0100000000, 0.0300000000");', 'values("0.0100000000");'),
    ('values("0.0100000000, 0.0300000000");', 'values("0.0100000000, 0.03x");'),
    ('"0.0300000000, 0.0400000000");', '"0.0300000000");'),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nJ";'),
    ("        }\n    }\n}\n", "        }\n    }\n"),
    ("                related_pin", "                related_pin :"),
])
def test_garbled_liberty_fails(tmp_path, old, new):
    case = AND_OPEN if "0.04" in old or "related" in old else DFF
    with pytest.raises(energy.EnergyError):
        cell_energy(garbled(tmp_path, old, new), case)


# waveforms and netlists
def test_waves_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time i(vs0) v(p0)\n0 -1e-3 0\n1e-9 -2e-3 1.8\n")
    time, current, voltage = energy.read_waves(path, 3)
    assert list(current) == [-1e-3, -2e-3]


@pytest.mark.parametrize("text", [
    "",
    "time i(vs0) v(p0)\n0 -1e-3 0\n1e-9 -2e-3 1.8\n".replace("-2e-3", "nan"),
    "time i(vs0) v(p0)\n0 -1e-3 0\n1e-9 -2e-3\n",
    "time i(vs0) v(p0)\n0 -1e-3 0\n1e-9 x 1.8\n",
    "time i(vs0)\n0 -1e-3\n1e-9 -2e-3\n",
    "time i(vs0) v(p0)\n1e-9 -1e-3 0\n0 -2e-3 1.8\n",
])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(energy.EnergyError):
        energy.read_waves(path, 3)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(energy.EnergyError):
        energy.read_waves(tmp_path / "waves.txt", 3)


def test_ports_and_devices():
    text = ".subckt cell A VGND\n+ VPWR X\nX0 X A VGND VGND nfet w=1 l=0.15\nC0 A X 0.1f\n.ends\n"
    assert energy.ports(text, "cell") == ["A", "VGND", "VPWR", "X"]
    assert energy.devices(text, "cell") == 1
    with pytest.raises(energy.EnergyError):
        energy.ports(text, "other")
