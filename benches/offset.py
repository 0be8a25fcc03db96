#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py  comparator offset, trim search and trimmed residual
# ----------------------------------------------------------------------------
"""Offsets are trip points, the v(inp) - v(inn) above which outp reads 1.

Each offset is a bisection inside one transient. After every comparison an ideal
integrator in the bench moves the input against the held decision by half the previous
step. The estimate is formed here from the decisions alone and checked against the
integrator's voltage.

The runs of a sample share one ngspice session, so they draw the same mismatch and the
circuit is loaded once. Each run prints the input pair's threshold shifts, and the bench
stops if two disagree.
"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla.session import Session, SimulationError, parse_values   # noqa: E402,F401
from model import trim                                               # noqa: E402

CYCLE = 35.714e-9              # 28 MHz
HALF = CYCLE / 2
WINDOW_START = 1e-9            # integrator window after the rising clkc
WINDOW = 5e-9
WINDOW_EDGE = 0.05e-9
READ_DELAY = 3.5e-9            # decision read inside the window
MAX_COMPARISONS = 12
VREF = 1.2
COMMON_MODE_TRACK = 0.6
NOMINAL = (1.8, 27.0)
EXTREMES = ((1.62, 0.0), (1.62, 105.0), (1.98, 0.0), (1.98, 105.0))
CENTRE_CODE = 32
TRIM_ENDS = (0, 63)
TRIM_CARRIES = ((15, 16), (31, 32), (47, 48))
TIME_STEP = "1n"
RELTOL = 3e-5                 # at the default 1e-3 the time step moved an offset by 0.6 mV


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
def bisection_steps(span, count):
    """Input steps applied after each of count decisions, for a search of +-span."""
    return [span / 2 ** (k + 1) for k in range(count)]


def bisection_estimate(start, span, decisions):
    """Trip point from the decisions; a decision of 1 means the input was above it."""
    if not decisions:
        raise ValueError("no decisions")
    value = start
    for step, decision in zip(bisection_steps(span, len(decisions)), decisions):
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is neither 0 nor 1")
        value += -step if decision else step
    return value


def saturated(decisions):
    """True when every decision went the same way, so the trip point may lie outside."""
    return len(set(decisions)) == 1


def trim_search(trip_point, bits=trim.BITS):
    """Binary search from the top bit; returns the last two codes (c, c + 1).

    trip_point(code) is the comparator's trip point at that code, or its sign. A positive trip
    point makes a zero input read low, so the decision is the production search's own.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if trim.keeps_bit(-trip_point(trial)):
            code = trial
    return code, min(code + 1, 2 ** bits - 1)


def nearer_code(offsets):
    """Code whose offset is nearest zero, from a dict code -> offset; ties keep the lower."""
    if not offsets:
        raise ValueError("no offsets")
    return min(sorted(offsets), key=lambda code: abs(offsets[code]))


def trip_points(trips, codes):
    """The trip points at the codes named, each a finite number."""
    values = []
    for code in codes:
        if code not in trips:
            raise ValueError(f"no trip point at code {code}")
        value = trips[code]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"trip point at code {code} is {value!r}")
        values.append(float(value))
    return values


def trim_swing(trips):
    """Trip point at code 0 less that at code 63; a higher code must lower the trip point."""
    first, last = trip_points(trips, TRIM_ENDS)
    if not first > last:
        raise ValueError(f"trip point {last:.6g} V at code 63 is not below {first:.6g} V at code 0")
    return first - last


def trim_range(trips):
    """Half the trim's swing, the reach on either side of its centre."""
    return trim_swing(trips) / 2


def trim_step(trips):
    """Largest of the mean step and the steps across the main carries."""
    steps = [trim_swing(trips) / (TRIM_ENDS[1] - TRIM_ENDS[0])]
    for low, high in TRIM_CARRIES:
        before, after = trip_points(trips, (low, high))
        if not before > after:
            raise ValueError(f"trim not monotonic from code {low} to {high}: {before:.6g} then {after:.6g} V")
        steps.append(before - after)
    return max(steps)


def trim_drift(nominal, extremes):
    """Largest relative change of the swing from the trim condition, as (size, condition).

    nominal and each value of extremes are dicts code -> trip point; extremes is keyed by
    (supply, temperature) and must hold every one of EXTREMES."""
    reference = trim_swing(nominal)
    worst = None
    for condition in EXTREMES:
        if condition not in extremes:
            raise ValueError(f"no trip points at {supply_temp(condition)}")
        change = abs(trim_swing(extremes[condition]) / reference - 1)
        if worst is None or change > worst[0]:
            worst = (change, condition)
    return worst


def alpha_from_step(top_before, top_after, bottom_step):
    """Array's share of the top-plate capacitance, from a bottom-plate step."""
    alpha = (top_before - top_after) / bottom_step
    if not 0.5 < alpha < 1.0:
        raise ValueError(f"alpha {alpha} out of range")
    return alpha


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def window_source():
    points = ["0 0"]
    for k in range(MAX_COMPARISONS):
        start = (k + 1) * CYCLE + WINDOW_START
        amplitude = 2.0 ** -(k + 1)
        points += [f"{start:.6g} 0", f"{start + WINDOW_EDGE:.6g} {amplitude:.10g}",
                   f"{start + WINDOW:.6g} {amplitude:.10g}", f"{start + WINDOW + WINDOW_EDGE:.6g} 0"]
    return "vwindow window  0       pwl(" + " ".join(points) + ")"


def circuit(header, netlist, cells):
    bottoms = " ".join(["bottom"] * 20)
    trims = "\n".join(f"vtrim{k}  trim{k}   0       0" for k in range(5, -1, -1))
    return f"""arolla offset bench
.include {header}
.include {netlist}
.include {cells}
.option reltol={RELTOL}

* supplies and clock
vsupply vdda    0       1.8
vlogic  vddl    0       1.8
vmid    mid     0       0.9
vclock  clksrc  0       pulse(0 1.8 0 1n 1n {HALF - 1e-9:.6g} {CYCLE:.6g})
rclock  clksrc  clkin   50
xclock  clkin   0 0 vddl vddl clkc sky130_fd_sc_hd__buf_4
{trims}

* array as the source: plates set between comparisons, floating while deciding
vbottom bottom  0       pwl(0 0 1 0)
vcm     cm      0       0.6
vstart  start   0       0
vspan   span    0       0.032
bsourcep srcp   0       v = v(cm) + 0.5*(v(start) + v(moved))
bsourcen srcn   0       v = v(cm) - 0.5*(v(start) + v(moved))
vtrack  track   0       pulse(0 1 7n 0.1n 0.1n {HALF - 9.1e-9:.6g} {CYCLE:.6g})
.model  plate_switch sw vt=0.5 vh=0 ron=100 roff=1e12
splatep srcp    inp     track   0       plate_switch
splaten srcn    inn     track   0       plate_switch
xarray  inp inn {bottoms} 0 arolla_cdac_array

* bisection: each window moves the input by span/2^(k+1) against the held decision
{window_source()}
cmoved  moved   0       1p
bmoved  0       moved   i = v(window)*v(span)*(v(outp) > v(mid) ? -2e-4 : 2e-4)

* comparator, trim bank and logic loads
xdut    inp inn clkc outp outn xp xn vdda 0 arolla_comparator
xtrim   xp xn trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 arolla_trim_bank
xloadp  outp 0 0 vddl vddl bufp sky130_fd_sc_hd__buf_2
xloadn  outn 0 0 vddl vddl bufn sky130_fd_sc_hd__buf_2

.ic v(outp)=0 v(outn)=1.8 v(moved)=0
"""


FINGERPRINT = ("@m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt[delvto]", "@m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[delvto]")


def supply_temp(condition):
    return f"{condition[0]:.2f} V {condition[1]:5.1f} C"


def condition_lines(supply, temperature):
    lines = [f"option temp={temperature:g}", f"alter vsupply dc={supply:g}", f"alter vlogic dc={supply:g}",
             f"alter vmid dc={supply / 2:g}",
             f"alter @vclock[pulse] = [ 0 {supply:g} 0 1n 1n {HALF - 1e-9:.6g} {CYCLE:.6g} ]"]
    return lines


def measurement_lines(tag, code, supply, common_mode, start, span, count):
    lines = [f"alter vcm dc={common_mode:.6g}", f"alter vstart dc={start:.6g}", f"alter vspan dc={span:.6g}",
             "alter @vbottom[pwl] = [ 0 0 1 0 ]"]
    lines += [f"alter vtrim{k} dc={supply if code >> k & 1 else 0:g}" for k in range(6)]
    stop = count * CYCLE + WINDOW_START + WINDOW + 1e-9
    lines += [f"tran {TIME_STEP} {stop:.6g}"]
    names = []
    for k in range(count):
        lines.append(f"meas tran {tag}_d{k} find v(outp) at={(k + 1) * CYCLE + READ_DELAY:.6g} > /dev/null")
        names.append(f"{tag}_d{k}")
    lines.append(f"meas tran {tag}_moved find v(moved) at={stop - 0.5e-9:.6g} > /dev/null")
    lines.append(f"meas tran {tag}_half find v(mid) at=1n > /dev/null")
    names += [f"{tag}_moved", f"{tag}_half"]
    lines.append("print " + " ".join(names))
    return lines, names


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.cells = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        deck = self.folder / "offset.sp"
        deck.write_text(circuit(self.header, self.netlist, self.cells) + ".end\n")
        self.session = Session(deck, self.folder / "offset.log")
        self.session.command("set noaskquit")
        self.fingerprint = None
        self.runs = 0

    def run(self, name, control, names):
        """One run's commands; its plots are destroyed after, so no value outlives its run."""
        self.runs += 1
        fingerprint = ["op_vthp", "op_vthn"]
        control = control + [f"let op_vthp = {FINGERPRINT[0]}", f"let op_vthn = {FINGERPRINT[1]}",
                             "print op_vthp op_vthn"]
        with open(self.folder / "offset_commands.txt", "a") as record:
            record.write(f"* run {self.runs:02d} {name}\n" + "\n".join(control) + "\n")
        try:
            log = self.session.command(*control)
            self.session.command("destroy all")
        except SimulationError as error:
            raise SystemExit(f"offset: run {self.runs:02d} {name}: {error}") from None
        values = parse_values(log, names + fingerprint)
        draw = (values["op_vthp"], values["op_vthn"])
        if self.fingerprint is None:
            self.fingerprint = draw
        elif draw != self.fingerprint:
            raise SystemExit(f"offset: run {self.runs:02d} {name} drew another mismatch sample {draw} than {self.fingerprint}")
        return values

    def offsets(self, name, requests, condition=NOMINAL):
        """requests: list of (code, common mode, start, span, count); returns [(offset, saturated)]."""
        control = condition_lines(*condition)
        names, tags = [], []
        for index, (code, common_mode, start, span, count) in enumerate(requests):
            tag = f"m{index}"
            lines, printed = measurement_lines(tag, code, condition[0], common_mode, start, span, count)
            control += lines
            names += printed
            tags.append(tag)
        values = self.run(name, control, names)
        results = []
        for tag, (code, common_mode, start, span, count) in zip(tags, requests):
            half = values[f"{tag}_half"]
            decisions = [int(values[f"{tag}_d{k}"] > half) for k in range(count)]
            estimate = bisection_estimate(start, span, decisions)
            moved = values[f"{tag}_moved"]
            if abs(start + moved - estimate) > 0.02 * span / 2 ** count + 1e-6:
                raise SystemExit(f"offset: {name} {tag}: integrator at {start + moved} against {estimate}")
            results.append((estimate, saturated(decisions)))
            with open(self.folder / "offset_measurements.txt", "a") as record:
                record.write(f"{name:24} {supply_temp(condition)} code {code:2} cm {common_mode:.4f} V "
                             f"offset {estimate * 1e3:9.4f} mV decisions {''.join(map(str, decisions))}\n")
        return results

    def alpha(self):
        """Top-plate step for a step of every bottom plate from vref to vref/2, comparator in reset."""
        control = condition_lines(*NOMINAL)
        control += ["alter vcm dc=0.6", "alter vstart dc=0", "alter vspan dc=0",
                    "alter @vclock[pulse] = [ 1.8 1.8 0 1n 1n 1n 2n ]",
                    f"alter @vbottom[pwl] = [ 0 {VREF} 20n {VREF} 21n {VREF / 2} ]",
                    "tran 100p 40n",
                    "meas tran top_p_before find v(inp) at=19n > /dev/null",
                    "meas tran top_n_before find v(inn) at=19n > /dev/null",
                    "meas tran top_p_after find v(inp) at=39n > /dev/null",
                    "meas tran top_n_after find v(inn) at=39n > /dev/null",
                    "print top_p_before top_n_before top_p_after top_n_after"]
        names = ["top_p_before", "top_n_before", "top_p_after", "top_n_after"]
        values = self.run("alpha", control, names)
        alpha_p = alpha_from_step(values["top_p_before"], values["top_p_after"], VREF / 2)
        alpha_n = alpha_from_step(values["top_n_before"], values["top_n_after"], VREF / 2)
        return (alpha_p + alpha_n) / 2


def measured(bench, name, code, common_mode, start, span, count, condition=NOMINAL):
    """One offset, widened once if the search ran against its end."""
    value, hit_end = bench.offsets(name, [(code, common_mode, start, span, count)], condition)[0]
    if hit_end:
        value, hit_end = bench.offsets(name + "_wide", [(code, common_mode, value, 4 * span, count + 2)], condition)[0]
        if hit_end:
            raise SystemExit(f"offset: {name} lies beyond {value * 1e3:.1f} mV")
    return value


def widened(bench, tag, requests, condition=NOMINAL):
    """Offsets of a batch of requests; each that ran against its end is measured again, wider."""
    values = []
    for (code, common_mode, _, span, count), (value, hit_end) in zip(requests, bench.offsets(tag, requests, condition)):
        if hit_end:
            value = measured(bench, f"{tag}_{code}", code, common_mode, value, span, count, condition)
        values.append(value)
    return values


def main():
    bench = Bench()
    try:
        report(bench)
    finally:
        bench.session.close()


def report(bench):
    alpha = bench.alpha()
    common_mode = COMMON_MODE_TRACK * (1 - alpha)

    # untrimmed, both common modes
    (untrimmed, wide_low), (offset_060, wide_high) = bench.offsets(
        "untrimmed", [(CENTRE_CODE, common_mode, 0.0, 0.04, 10), (CENTRE_CODE, COMMON_MODE_TRACK, 0.0, 0.04, 8)])
    if wide_low:
        untrimmed = measured(bench, "untrimmed_low", CENTRE_CODE, common_mode, untrimmed, 0.04, 10)
    if wide_high:
        offset_060 = measured(bench, "untrimmed_060", CENTRE_CODE, COMMON_MODE_TRACK, offset_060, 0.04, 8)

    # trim search at 27 C and 1.8 V: one comparison at zero input for each trial code
    def trip_point(code):
        if code == CENTRE_CODE:
            return untrimmed
        (value, _), = bench.offsets(f"search_{code}", [(code, common_mode, 0.0, 0.04, 1)])
        return value          # one decision: +span/2 when the comparator said 0

    low, high = trim_search(trip_point)
    codes = sorted({low, high})
    found = bench.offsets("bracket", [(code, common_mode, 0.0, 0.001, 6) for code in codes])
    bracket = {}
    for code, (value, hit_end) in zip(codes, found):
        bracket[code] = measured(bench, f"bracket_{code}", code, common_mode, value, 0.008, 9) if hit_end else value
    code = nearer_code(bracket)

    # The nominal run also takes the trim figures, which need the ends to about 10 uV.
    nominal = not os.environ.get("SIGNOFF_SEED", "")
    reach_count = 11 if nominal else 4
    if nominal:
        trips = trim_trips(bench, common_mode, untrimmed)

    # trimmed residual and the trim's reach at the supply and temperature extremes
    trimmed = [bracket[code]]
    reach = {}
    first, last = TRIM_ENDS
    for supply, temperature in EXTREMES:
        condition = (supply, temperature)
        reach_start, reach_span = (0.010, 0.016) if nominal else (0.0142, 0.008)
        requests = [(code, common_mode, bracket[code], 0.004, 6),
                    (first, common_mode, untrimmed + reach_start, reach_span, reach_count),
                    (last, common_mode, untrimmed - reach_start, reach_span, reach_count)]
        residual, at_first, at_last = widened(bench, f"extreme_{supply:g}v_{temperature:g}c", requests, condition)
        trimmed.append(residual)
        reach[condition] = {first: at_first, last: at_last}

    print(f"alpha = {alpha:.5f}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"offset_060_mv = {offset_060 * 1e3:.4f}")
    print(f"trim_code = {code}")
    print(f"trimmed_max_mv = {max(abs(value) for value in trimmed) * 1e3:.4f}")
    print(f"range_low_mv = {min(ends[first] for ends in reach.values()) * 1e3:.4f}")
    print(f"range_high_mv = {max(ends[last] for ends in reach.values()) * 1e3:.4f}")
    if nominal:
        drift, _ = trim_drift(trips, reach)
        for supply, temperature in EXTREMES:
            print(f"trim_swing_{supply * 100:.0f}_{temperature:.0f}c_mv = {trim_swing(reach[supply, temperature]) * 1e3:.4f}")
        print(f"trim_swing_mv = {trim_swing(trips) * 1e3:.4f}")
        print(f"trim_range_mv = {trim_range(trips) * 1e3:.4f}")
        print(f"trim_step_mv = {trim_step(trips) * 1e3:.4f}")
        print(f"trim_drift = {drift:.4f}")


def trim_trips(bench, common_mode, untrimmed):
    """Trip points at the trim's ends and across its main carries, 1.8 V and 27 C.

    The ends start 10 mV out, well inside the range, because the first comparisons after the
    operating point run on a tail bias that is still settling and must not fall near the trip
    point. The carries start from a straight line between the ends, so a short search reaches
    the same resolution as the ends' longer one."""
    ends = [(code, common_mode, untrimmed + sign * 0.010, 0.016, 11) for code, sign in zip(TRIM_ENDS, (1, -1))]
    trips = dict(zip(TRIM_ENDS, widened(bench, "trim_ends", ends)))
    slope = (trips[TRIM_ENDS[1]] - trips[TRIM_ENDS[0]]) / (TRIM_ENDS[1] - TRIM_ENDS[0])
    codes = [code for pair in TRIM_CARRIES for code in pair]
    requests = [(code, common_mode, trips[TRIM_ENDS[0]] + slope * code, 0.002, 8) for code in codes]
    trips.update(zip(codes, widened(bench, "trim_carries", requests)))
    return trips


if __name__ == "__main__":
    main()
