# ----------------------------------------------------------------------------
# test_stress.py  terminal and junction voltages of the switch's MOSFETs
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from arolla import stress
from arolla.transfer import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

# a 1.8 V p channel with every terminal apart, a 1.8 V n channel across a port and a 5 V n channel
CELL = """* test cell
.subckt cell a b vdda vssa
xmp   drain  gate   source top   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a comment
xmn   a      b      drain  vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt   high   thick  vssa   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap  top    drain  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xres  top    high   vssa  sky130_fd_pr__res_high_po_0p35 l=10
cwire top    vssa   3f
.ends cell
"""

DECK = """title line
x1   in1 g1 vdd 0 cell
x2   in2 g2 vdd 0 cell
.subckt other p q
x3   p q vdd 0 cell
.ends other
"""


def write(path, text):
    path.write_text(text)
    return path


def write_run(path, waves, time=None):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    time = np.linspace(0, 10e-9, 11) if time is None else time
    names = list(waves)
    columns = [np.broadcast_to(np.asarray(waves[name], dtype=float), time.shape) for name in names]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack([time] + columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet(instance, pulse=None):
    """Every node of one instance at 1 V, so that only what a test sets stands out."""
    waves = {f"{instance}.{node}": 1.0 for node in ("drain", "gate", "source", "top", "high", "thick")}
    waves.update(pulse or {})
    return waves


def tops(extra=None):
    waves = {"in1": 1.0, "g1": 1.0, "in2": 1.0, "g2": 1.0, "vdd": 1.0}
    waves.update(extra or {})
    return waves


def figures(tmp_path, runs, cell=CELL, deck=DECK):
    lines = stress.report(write(tmp_path / "cell.spice", cell), write(tmp_path / "deck.sp", deck), runs, "cell")
    values = dict(line.split(" = ") for line in lines if " = " in line)
    return float(values["stress_v"]), float(values["junction_v"]), lines, float(values["stress_thick_v"])


def test_known_gate_to_drain(tmp_path):
    # xmp of x1: drain 2.0, gate 0.0, source 0.5, body 3.0 at 6 ns only
    time = np.linspace(0, 10e-9, 11)
    at = np.where(np.isclose(time, 6e-9, rtol=0, atol=1e-13), 1.0, 0.0)
    waves = {**tops(), **quiet("x1", {"x1.drain": 1.0 + at, "x1.gate": 1.0 - at,
                                       "x1.source": 1.0 - 0.5 * at, "x1.top": 1.0 + 2.0 * at}), **quiet("x2")}
    run = write_run(tmp_path / "stress_1.dat", waves, time)
    ports, devices = stress.read_cell(write(tmp_path / "cell.spice", CELL), "cell")
    instances = stress.read_instances(write(tmp_path / "deck.sp", DECK), "cell")
    pairs, junction = stress.worst(ports, devices, instances, stress.read_runs([run]))
    found = pairs[stress.THIN]
    assert found.volts == pytest.approx(2.0, abs=1e-6)
    assert (found.device, found.between) == ("x1.xmp", "gate-drain")
    assert found.time == pytest.approx(6e-9)
    # p channel: body 3.0 above source 0.5 reverses the source junction by 2.5 V
    assert junction.volts == pytest.approx(2.5, abs=1e-6)
    assert (junction.device, junction.between) == ("x1.xmp", "source-body")
    # the 5 V device sees only the quiet 1 V, drain and gate to its source at ground
    assert pairs[stress.THICK].volts == pytest.approx(1.0, abs=1e-6)
    assert pairs[stress.THICK].device in ("x1.xmt", "x2.xmt")


@pytest.mark.parametrize("thin, thick", [(1.7, 3.1), (3.1, 1.7)])
def test_each_family_keeps_its_own_worst(tmp_path, thin, thick):
    # xmp of x2 sees thin gate to drain and source; xmt of x1 sees thick drain to source
    waves = {**tops(), **quiet("x1", {"x1.high": thick}), **quiet("x2", {"x2.gate": 1.0 - thin})}
    run = [write_run(tmp_path / "stress_1.dat", waves)]
    for deck in (DECK, DECK.replace("x1   in1 g1 vdd 0 cell\nx2   in2 g2 vdd 0 cell",
                                    "x2   in2 g2 vdd 0 cell\nx1   in1 g1 vdd 0 cell")):
        stress_v, _, lines, stress_thick_v = figures(tmp_path, run, deck=deck)
        assert stress_v == pytest.approx(thin, abs=1e-6)
        assert stress_thick_v == pytest.approx(thick, abs=1e-6)
        assert "x2.xmp gate-" in lines[3] and "x1.xmt drain-source" in lines[4]


def test_swapped_terminal_order_is_caught(tmp_path):
    # the same node voltages with the cell's terminals written in another order give other figures
    waves = {**tops(), **quiet("x2"), **quiet("x1"),
             "x1.drain": 2.0, "x1.gate": 0.0, "x1.source": 0.5, "x1.top": 3.0}
    run = [write_run(tmp_path / "stress_1.dat", waves)]
    right = figures(tmp_path, run)
    assert right[:2] == pytest.approx((2.0, 2.5), abs=1e-6)
    for order in ("gate   drain  source top", "drain  gate   top    source", "source gate   drain  top"):
        swapped = CELL.replace("drain  gate   source top", order)
        stress_v, junction_v, lines, _ = figures(tmp_path, run, cell=swapped)
        assert (stress_v, junction_v, lines[3:]) != (right[0], right[1], right[2][3:])


def test_n_channel_junction_sign(tmp_path):
    # xmn of x1: drain a (in1) 1.8 V over its body at ground is reverse bias; its source below ground is not
    waves = {**tops({"in1": 1.8}), **quiet("x1", {"x1.drain": -0.3}), **quiet("x2")}
    stress_v, junction_v, lines, _ = figures(tmp_path, [write_run(tmp_path / "stress_1.dat", waves)])
    assert junction_v == pytest.approx(1.8, abs=1e-6)
    assert "x1.xmn drain-body" in lines[5]
    # drain a 1.8 against source -0.3
    assert stress_v == pytest.approx(2.1, abs=1e-6)
    assert "x1.xmn drain-source" in lines[3]


def test_port_nodes_come_from_the_instance(tmp_path):
    # the gate b of xmn is g2 in x2; ground stands for its body
    waves = {**tops({"g2": -1.4}), **quiet("x1"), **quiet("x2")}
    stress_v, _, lines, _ = figures(tmp_path, [write_run(tmp_path / "stress_1.dat", waves)])
    assert stress_v == pytest.approx(2.4, abs=1e-6)
    assert "x2.xmn" in lines[3]


@pytest.mark.parametrize("first", [1.7, 2.3])
def test_worst_of_both_runs_in_either_order(tmp_path, first):
    second = 4.0 - first
    runs = []
    for name, volts in (("stress_1.dat", first), ("stress_-1.dat", second)):
        waves = {**tops(), **quiet("x1", {"x1.gate": 1.0 - volts}), **quiet("x2")}
        runs.append(write_run(tmp_path / name, waves))
    for order in (runs, runs[::-1]):
        assert figures(tmp_path, order)[0] == pytest.approx(max(first, second), abs=1e-6)


@pytest.mark.parametrize("p_volts, n_volts", [(1.6, 2.3), (2.3, 1.6)])
def test_worst_of_both_devices_and_instances_in_either_order(tmp_path, p_volts, n_volts):
    # xmp of x1 sees p_volts gate to drain and source, xmn of x2 sees n_volts gate to drain
    waves = {**tops({"in2": 1.1, "g2": 1.1 - n_volts}), **quiet("x1", {"x1.gate": 1.0 - p_volts}),
             **quiet("x2", {"x2.drain": 1.0})}
    run = [write_run(tmp_path / "stress_1.dat", waves)]
    lines = CELL.split("\n")
    cells = (CELL, "\n".join(lines[:2] + lines[3:5] + lines[2:3] + lines[5:]))
    assert cells[1] != CELL and sorted(cells[1].split("\n")) == sorted(lines)
    decks = (DECK, DECK.replace("x1   in1 g1 vdd 0 cell\nx2   in2 g2 vdd 0 cell",
                                "x2   in2 g2 vdd 0 cell\nx1   in1 g1 vdd 0 cell"))
    expected = "x1.xmp gate-source" if p_volts > n_volts else "x2.xmn gate-drain"
    for cell in cells:
        for deck in decks:
            stress_v, _, found, _ = figures(tmp_path, run, cell=cell, deck=deck)
            assert stress_v == pytest.approx(max(p_volts, n_volts), abs=1e-6)
            assert expected in found[3]


def test_missing_node_fails(tmp_path):
    waves = {**tops(), **quiet("x1"), **quiet("x2")}
    del waves["x2.top"]
    with pytest.raises(MeasurementError, match="x2.xmp"):
        figures(tmp_path, [write_run(tmp_path / "stress_1.dat", waves)])


@pytest.mark.parametrize("text", [
    "",
    "time vin\n0 1\n",
    "vin time\n0 1\n1e-9 1\n",
    "time vin vin\n0 1 1\n1e-9 1 1\n",
    "time vin\n0 1\n1e-9 garbled\n",
    "time vin\n0 1\n1e-9 1 2\n",
    "time vin\n0 1\n0 1\n",
    "time vin\n0 1\n1e-9 nan\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        stress.read_runs([write(tmp_path / "stress_1.dat", text)])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        stress.read_runs([])
    with pytest.raises(MeasurementError):
        stress.read_runs([tmp_path / "absent.dat"])
    with pytest.raises(MeasurementError):
        stress.read_cell(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", [
    "vbias  drain vssa 1",
    "xsub   drain gate other_cell",
    "xmbad  drain gate source sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "xmodd  drain gate source top sky130_fd_pr__diode_pw2nd_05v5",
    "xmnvt  drain gate source vssa sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5",
])
def test_unknown_element_fails(tmp_path, line):
    cell = CELL.replace(".ends cell", line + "\n.ends cell")
    with pytest.raises(MeasurementError):
        stress.read_cell(write(tmp_path / "cell.spice", cell), "cell")


@pytest.mark.parametrize("dropped", ["xmt ", "xmp ", "xmn "])
def test_family_without_device_fails(tmp_path, dropped):
    lines = CELL.split("\n")
    kept = [line for i, line in enumerate(lines)
            if not line.startswith(dropped) and not (dropped == "xmn " and lines[i - 1].startswith("xmn "))]
    if dropped == "xmt ":
        with pytest.raises(MeasurementError, match="g5v0d10v5"):
            stress.read_cell(write(tmp_path / "cell.spice", "\n".join(kept)), "cell")
    else:
        # one 1.8 V device left still makes a family
        stress.read_cell(write(tmp_path / "cell.spice", "\n".join(kept)), "cell")
    thin_free = [line for i, line in enumerate(lines)
                 if not line.startswith(("xmp ", "xmn ")) and not lines[i - 1].startswith("xmn ")]
    with pytest.raises(MeasurementError, match="01v8"):
        stress.read_cell(write(tmp_path / "cell.spice", "\n".join(thin_free)), "cell")


def test_cell_must_be_defined_once_and_closed(tmp_path):
    for text in (CELL.replace("cell a b", "celle a b"), CELL + CELL, CELL.replace(".ends cell", "")):
        with pytest.raises(MeasurementError):
            stress.read_cell(write(tmp_path / "cell.spice", text), "cell")
    with pytest.raises(MeasurementError):
        stress.read_instances(write(tmp_path / "deck.sp", "title\nx1 a b c d other\n"))


def test_nested_instance_is_not_counted(tmp_path):
    assert set(stress.read_instances(write(tmp_path / "deck.sp", DECK), "cell")) == {"x1", "x2"}


def test_project_cell_and_bench_are_read_whole():
    ports, devices = stress.read_cell(ROOT / stress.CELL_FILE)
    text = (ROOT / stress.CELL_FILE).read_text()
    assert ports == ["vin", "vout", "samp", "vdda", "vssa"]
    assert len(devices) == sum(1 for line in text.split("\n")
                               if line.startswith("x") and ("nfet" in line or "pfet" in line))
    assert {device.name for device in devices} >= {"xmswitch", "xmfollow", "xmgate"}
    assert stress.read_instances(ROOT / stress.DECK) == {"xswitch_p": ["vinp", "top_p", "samp", "vdda", "0"],
                                                         "xswitch_n": ["vinn", "top_n", "samp", "vdda", "0"]}


def test_main_fails_without_its_input(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([]) == 1
