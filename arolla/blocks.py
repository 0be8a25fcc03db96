# ----------------------------------------------------------------------------
# blocks.py  block runs that give the model its parameters
# ----------------------------------------------------------------------------
"""Each run simulates one block of the macro on the corner's header and netlist.

The model's benches call these runs themselves, because benches share no results.
"""

import importlib.util
import math
import os
from dataclasses import dataclass
from pathlib import Path

from model.converter import ktc_rms

from .session import Session, SimulationError
from .transfer import UNITS, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 28e6
EDGE = 1e-9
COMMON_MODE = 0.6
BITS = len(UNITS)

# sides switched in two conversions, one bit a step, bus index 9 first
# The first is a zero input's own; the second switches the other side of every bit.
FIRST = "PNNPNNPNNN"
SECOND = "".join("N" if side == "P" else "P" for side in FIRST)
STEP_TIME = 25e-9          # bottom plates settle in under 8 ns at every corner
SAMPLE_END = 10e-9
RESAMPLE = 20e-9


@dataclass
class Corner:
    folder: Path
    header: str
    netlist: str
    cells: str
    vdd: float
    vref: float
    temp: float

    @classmethod
    def from_environment(cls):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        return cls(folder=Path(os.environ["SIGNOFF_DIR"]), header=os.environ["SIGNOFF_HEADER"],
                   netlist=os.environ["SIGNOFF_NETLIST"],
                   cells=f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                   vdd=float(os.environ["SIGNOFF_VDD"]), vref=float(os.environ["SIGNOFF_VREF"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]))

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n.include {self.cells}\n"

    def run(self, name, circuit, commands, names):
        """One deck in its own ngspice session; returns the named values it prints."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"arolla model block run: {name}\n" + self.includes() + circuit + ".end\n")
        with Session(deck, self.folder / f"{name}.log") as session:
            return session.values("set noaskquit", *commands, names=names)


def _buses(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(BITS - 1, -1, -1))


# ----------------------------------------------------------------------------
# Bit weights and alpha, through the drivers
# ----------------------------------------------------------------------------
def edge_time(conversion, step):
    start = SAMPLE_END if conversion == 0 else SAMPLE_END + (BITS + 1) * STEP_TIME + RESAMPLE
    return start + (step + 1) * STEP_TIME


def weights_circuit(corner):
    """Drivers, array, decap and the comparator in reset; plates sampled at 0.6 V twice."""
    reset = edge_time(0, BITS - 1) + STEP_TIME
    resample_end = reset + RESAMPLE
    lines = [
        ".options reltol=1e-4 method=gear",
        "vsupply vdd 0 {vdd}",
        "vreference ref_source 0 {vref}",
        "rreference ref_source vref 50",
        f"xdriver {_buses('in_dp')} {_buses('in_dn')}",
        f"+ {_buses('bp')} {_buses('bn')} vref 0 arolla_cdac_driver",
        f"xarray top_p top_n {_buses('bp')} {_buses('bn')} 0 arolla_cdac_array",
        "xdecap vref 0 arolla_ref_decap",
        "xcomparator top_p top_n vdd outp outn xp xn vdd 0 arolla_comparator",
        "xtrim xp xn vdd 0 0 0 0 0 vdd 0 arolla_trim_bank",
        "vinput input 0 0.6",
        "rinput_p input in_p 1k",
        "rinput_n input in_n 1k",
        "xsample_p in_p samp top_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xsample_n in_n samp top_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vsample samp 0 pwl(0 {{vdd}} {SAMPLE_END - EDGE / 2:.6g} {{vdd}} {SAMPLE_END + EDGE / 2:.6g} 0"
        f" {reset + EDGE / 2:.6g} 0 {reset + 3 * EDGE / 2:.6g} {{vdd}}"
        f" {resample_end - EDGE / 2:.6g} {{vdd}} {resample_end + EDGE / 2:.6g} 0)",
    ]
    for step in range(BITS):
        bit = BITS - 1 - step
        for conversion, sides in enumerate((FIRST, SECOND)):
            side = sides[step].lower()
            rise = edge_time(conversion, step)
            points = [f"0 0 {rise - EDGE / 2:.6g} 0 {rise + EDGE / 2:.6g} {{vdd}}"]
            if conversion == 0:
                points.append(f"{reset - EDGE / 2:.6g} {{vdd}} {reset + EDGE / 2:.6g} 0")
            lines.append(f"vlogic_{conversion}{side}{bit} logic_{conversion}{side}{bit} 0 pwl({' '.join(points)})")
        # each bus takes the logic of the conversion that switches its side
        for side in "pn":
            conversion = 0 if FIRST[step].lower() == side else 1
            lines.append(f"xbuffer_{side}{bit} logic_{conversion}{side}{bit} 0 0 vdd vdd in_d{side}{bit}"
                         " sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n.ic v(top_p)=0.6 v(top_n)=0.6\n"


def steps_from_plates(before, after, sides):
    """Steps and common-mode drops of one conversion from the plates around each edge.

    before and after are (top_p, top_n) pairs a step. A P step lowers top_p, so the
    difference falls; an N step raises it, and each is returned as a positive step when it does.
    A bit that moved the wrong way gives a negative step, which the model takes as it is.
    Returns {side: [(bit step, step, drop)]}."""
    found = {"P": [], "N": []}
    for step, ((p0, n0), (p1, n1), side) in enumerate(zip(before, after, sides)):
        change = (p1 - n1) - (p0 - n0)
        drop = (p0 + n0) / 2 - (p1 + n1) / 2
        found[side].append((step, -change if side == "P" else change, drop))
    return found


def weights(corner):
    """Differential step and common-mode drop of every bit of either side, and alpha."""
    circuit = weights_circuit(corner)
    stop = edge_time(1, BITS - 1) + STEP_TIME
    commands = [f"tran 0.1n {stop:.6g} 0 0.2n"]
    names = []
    for conversion in (0, 1):
        for step in range(BITS + 1):
            at = edge_time(conversion, step) - EDGE
            for plate in ("p", "n"):
                name = f"plate_{plate}_{conversion}_{step}"
                commands.append(f"meas tran {name} find v(top_{plate}) at={at:.6g} > /dev/null")
                names.append(name)
    commands.append("meas tran reference find v(vref) at=5n > /dev/null")
    names.append("reference")
    values = corner.run("weights", circuit, commands + ["print " + " ".join(names)], names)

    step_p, step_n, drop_p, drop_n = [None] * BITS, [None] * BITS, [None] * BITS, [None] * BITS
    for conversion, sides in ((0, FIRST), (1, SECOND)):
        plates = [(values[f"plate_p_{conversion}_{step}"], values[f"plate_n_{conversion}_{step}"])
                  for step in range(BITS + 1)]
        found = steps_from_plates(plates[:-1], plates[1:], sides)
        for step, value, drop in found["P"]:
            step_p[step], drop_p[step] = value, drop
        for step, value, drop in found["N"]:
            step_n[step], drop_n[step] = value, drop
    alpha = (sum(step_p) + sum(step_n)) / 2 / values["reference"]
    return {"step_p": step_p, "step_n": step_n, "drop_p": drop_p, "drop_n": drop_n, "alpha": alpha}


# ----------------------------------------------------------------------------
# Sampled capacitance
# ----------------------------------------------------------------------------
def top_capacitance(corner):
    """Capacitance of one top plate with the other driven opposite, switches open.

    kT/C of the difference is 2 kT over this value, which counts the plates' coupling."""
    frequency = 1e6
    circuit = "\n".join([
        "vsupply vdd 0 {vdd}",
        "vreference vref 0 {vref}",
        f"xarray top_p top_n {' '.join(['vref'] * 2 * BITS)} 0 arolla_cdac_array",
        "xcomparator top_p top_n vdd outp outn xp xn vdd 0 arolla_comparator",
        "xtrim xp xn vdd 0 0 0 0 0 vdd 0 arolla_trim_bank",
        "vinput input 0 0.6",
        "rinput_p input in_p 1k",
        "rinput_n input in_n 1k",
        "xswitch_p in_p top_p 0 vdd 0 arolla_bootstrap",
        "xswitch_n in_n top_n 0 vdd 0 arolla_bootstrap",
        "vprobe_p top_p 0 dc 0.6 ac 1",
        "vprobe_n top_n 0 dc 0.6 ac 1 180",
    ]) + "\n"
    commands = [f"ac lin 1 {frequency:g} {frequency:g}",
                f"let plate_p_f = abs(imag(i(vprobe_p)))/(2*pi*{frequency:g})",
                f"let plate_n_f = abs(imag(i(vprobe_n)))/(2*pi*{frequency:g})",
                "print plate_p_f plate_n_f"]
    values = corner.run("capacitance", circuit, commands, ["plate_p_f", "plate_n_f"])
    return min(values["plate_p_f"], values["plate_n_f"])


# ----------------------------------------------------------------------------
# Tracking error of the switch pair
# ----------------------------------------------------------------------------
def tracking(corner, step=1.2):
    """Part of the previous sample left at the end of tracking, for a step of -step to +step."""
    tstart = 2e-9
    tsample = tstart + 3 * PERIOD
    settled = tsample + 4e-9
    circuit = "\n".join([
        ".options reltol=1e-4",
        "vswitch vdda 0 {vdd}",
        "vsupply vdd 0 {vdd}",
        "vreference vref 0 {vref}",
        f"vsource_p inp_source 0 {COMMON_MODE + step / 2:.6g}",
        f"vsource_n inn_source 0 {COMMON_MODE - step / 2:.6g}",
        "rsource_p inp_source vinp 1k",
        "rsource_n inn_source vinn 1k",
        f"vclock samp_logic 0 pwl(0 0 {tstart:.6g} 0 {tstart + EDGE:.6g} {{vdd}} {tsample:.6g} {{vdd}}"
        f" {tsample + EDGE:.6g} 0)",
        "xbuffer samp_logic 0 0 vdd vdd samp sky130_fd_sc_hd__buf_2",
        "xswitch_p vinp top_p samp vdda 0 arolla_bootstrap",
        "xswitch_n vinn top_n samp vdda 0 arolla_bootstrap",
        f"xarray top_p top_n {' '.join(['vref'] * 2 * BITS)} 0 arolla_cdac_array",
        "xcomparator top_p top_n vdd outp outn xp xn vdd 0 arolla_comparator",
        f".ic v(top_p)={COMMON_MODE - step / 2:.6g} v(top_n)={COMMON_MODE + step / 2:.6g}",
    ]) + "\n"
    commands = [f"tran 0.1n {settled + 1e-9:.6g}",
                f"meas tran held_p find v(top_p) at={settled:.6g} > /dev/null",
                f"meas tran held_n find v(top_n) at={settled:.6g} > /dev/null",
                "print held_p held_n"]
    values = corner.run("tracking", circuit, commands, ["held_p", "held_n"])
    return tracking_fraction(values["held_p"] - values["held_n"], step, -step)


def tracking_fraction(held, new, previous):
    """r in held = new + r (previous - new)."""
    if new == previous:
        raise MeasurementError("a tracking step needs two different inputs")
    fraction = (held - new) / (previous - new)
    if not -0.01 < fraction < 0.5:
        raise MeasurementError(f"tracking left {fraction:.3g} of the previous sample")
    return fraction


# ----------------------------------------------------------------------------
# Comparator noise, an estimate from .noise
# ----------------------------------------------------------------------------
LATCH_ONSET = 0.4          # xp, xn where the lvt cross-coupled pair starts to conduct
RUN_IN = 16                # comparisons before the timed one: the tail bias starts in up to 8 and settles in 6


def integration_time(corner, common_mode):
    """Time from clkc falling to the integration nodes reaching the latch's onset, zero input.

    The comparator first runs RUN_IN comparisons, as in a conversion, because its tail bias
    starts dead from an operating point taken in reset."""
    start = 5e-9
    timed = start + RUN_IN * PERIOD
    circuit = "\n".join([
        "vsupply vdda 0 {vdd}",
        "vlogic vddl 0 {vdd}",
        f"vinput input 0 {common_mode:.6g}",
        f"vclock clksrc 0 pulse({{vdd}} 0 {start:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "rclock clksrc clkin 50",
        "xclock clkin 0 0 vddl vddl clkc sky130_fd_sc_hd__buf_4",
        "xdut input input clkc outp outn xp xn vdda 0 arolla_comparator",
        "xtrim xp xn vdda 0 0 0 0 0 vdda 0 arolla_trim_bank",
        "xloadp outp 0 0 vddl vddl bufp sky130_fd_sc_hd__buf_2",
        "xloadn outn 0 0 vddl vddl bufn sky130_fd_sc_hd__buf_2",
        ".ic v(outp)=0 v(outn)={vdd}",
    ]) + "\n"
    commands = [f"tran 10p {timed + 20e-9:.6g} 0 20p",
                f"meas tran clock_fall when v(clkc)={corner.vdd / 2:.6g} fall={RUN_IN + 1} > /dev/null",
                f"meas tran onset when v(xp)={LATCH_ONSET} rise=1 td={timed:.6g} > /dev/null",
                "let integration_s = onset - clock_fall",
                "print integration_s"]
    values = corner.run(f"integration_{common_mode:.3f}", circuit, commands, ["integration_s"])
    if not 0 < values["integration_s"] < 20e-9:
        raise MeasurementError(f"integration time {values['integration_s']:.3g} s at {common_mode} V")
    return values["integration_s"]


def noise_bandwidth(integration):
    """Noise bandwidth of an integrator over the integration time."""
    return 1 / (2 * integration)


def comparator_noise(corner, common_mode, lowest=2e3):
    """Input-referred rms noise of the pair while it integrates, over the integrator's bandwidth.

    xp and xn are held halfway to the latch's onset with clkc low, and the pair's drain current
    difference is the output. lowest is the record's resolution: slower noise is offset."""
    integration = integration_time(corner, common_mode)
    bandwidth = noise_bandwidth(integration)
    circuit = "\n".join([
        "vsupply vdda 0 {vdd}",
        "vlogic vddl 0 {vdd}",
        "vclock clkc 0 0",
        f"vmode cm 0 {common_mode:.6g}",
        "vdifference difference 0 dc 0 ac 1",
        "einp inp cm difference 0 0.5",
        "einn inn cm difference 0 -0.5",
        "xdut inp inn clkc outp outn xp xn vdda 0 arolla_comparator",
        "xtrim xp xn vdda 0 0 0 0 0 vdda 0 arolla_trim_bank",
        f"vholdp xp 0 {LATCH_ONSET / 2:g}",
        f"vholdn xn 0 {LATCH_ONSET / 2:g}",
        "hsensep sensep 0 vholdp 1",
        "hsense sense sensep vholdn -1",
        "xloadp outp 0 0 vddl vddl bufp sky130_fd_sc_hd__buf_2",
        "xloadn outn 0 0 vddl vddl bufn sky130_fd_sc_hd__buf_2",
    ]) + "\n"
    commands = [f"noise v(sense) vdifference dec 20 {lowest:g} {bandwidth:.6g}",
                "setplot noise2",
                "let input_noise_v = inoise_total",
                "print input_noise_v"]
    values = corner.run(f"noise_{common_mode:.3f}", circuit, commands, ["input_noise_v"])
    sigma = values["input_noise_v"]
    if not (math.isfinite(sigma) and sigma > 0):
        raise MeasurementError(f"comparator noise at {common_mode} V is {sigma}")
    return sigma, integration


# ----------------------------------------------------------------------------
# Comparator offsets, through the offset bench's bisection
# ----------------------------------------------------------------------------
def offset_bench():
    """benches/offset.py, whose bisection measures every trip point of the project."""
    spec = importlib.util.spec_from_file_location("arolla_offset_bench", ROOT / "benches/offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def offsets(corner, requests):
    """Trip points for (trim code, common mode) pairs, at the corner's supply and temperature."""
    module = offset_bench()
    bench = module.Bench()
    condition = (corner.vdd, corner.temp)
    try:
        found = []
        for code, common_mode in requests:
            name = f"model_{code}_{common_mode:.3f}"
            found.append(module.measured(bench, name, code, common_mode, 0.0, 0.04, 10, condition))
        return found
    except SystemExit as error:
        raise SimulationError(str(error)) from None
    finally:
        bench.session.close()


# ----------------------------------------------------------------------------
# The model's parameters
# ----------------------------------------------------------------------------
def model_parameters(corner, trim=32, trim_ends=True, noise=True):
    """Every parameter of model.converter.Parameters from this corner's block runs.

    Offsets are taken at the trim code given. trim_ends adds the trip points at codes 0 and 63,
    whose difference gives the trim step. Without noise, the noise parameters are zero."""
    found = weights(corner)
    low = COMMON_MODE * (1 - found["alpha"])
    requests = [(trim, COMMON_MODE), (trim, low)]
    if trim_ends:
        requests += [(0, low), (63, low)]
    trips = offsets(corner, requests)
    values = dict(found, common_mode_high=COMMON_MODE, common_mode_low=low,
                  offset_high=trips[0], offset_low=trips[1], tracking=tracking(corner),
                  trim_step=(trips[2] - trips[3]) / 63 if trim_ends else 0.0, trim_reference=trim)
    record = {}
    if noise:
        record["top_plate_f"] = top_capacitance(corner)
        values["noise_high"], record["integration_high_s"] = comparator_noise(corner, COMMON_MODE)
        values["noise_low"], record["integration_low_s"] = comparator_noise(corner, low)
        values["ktc"] = ktc_rms(record["top_plate_f"], corner.temp)
    else:
        values.update(noise_high=0.0, noise_low=0.0, ktc=0.0)
    if trim_ends and not values["trim_step"] > 0:
        raise MeasurementError(f"the trim step is {values['trim_step']:.3g} V: code 63 must lower the trip point")
    return values, record
