#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# switch_tables.py  on resistance tables for the bottom-plate drivers
# ----------------------------------------------------------------------------
"""Writes design/tables/ron_nmos.csv and ron_pmos.csv from ngspice runs on the kit.

Run from the project root: python3 design/switch_tables.py
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "design" / "tables"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# project corners: name, kit section, temperature
CORNERS = (
    ("tt",      "tt", 27),
    ("ss_cold", "ss", 0),
    ("ss_hot",  "ss", 105),
    ("ff_hot",  "ff", 105),
)

VREF = 1.2
VDS_SMALL = 0.02
NMOS_GATES = (1.62, 1.8, 1.98)
WIDTHS_UM = (1.0, 2.0, 4.0, 8.0)

# device, length (um); the lvt PMOS has a longer minimum length
NMOS = (("nfet_01v8", 0.15), ("nfet_01v8_lvt", 0.15))
PMOS = (("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35))


def junction(width):
    """Single-finger drain or source area and perimeter."""
    return width * 0.29, 2 * (width + 0.29)


def deck(section, temp, out):
    lines = [
        "switch on resistance",
        f".lib {KIT_LIB} {section}",
        f".temp {temp}",
        "vg  gn   0 1.8",
        "vgp gp   0 0",
        f"vrf vref 0 {VREF}",
    ]
    names = []

    # NMOS, source and body at ground
    for device, length in NMOS:
        for width in WIDTHS_UM:
            area, perimeter = junction(width)
            for mode, vds in (("lin", VDS_SMALL), ("sat", VREF)):
                tag = f"{device}_{width:g}_{mode}"
                lines.append(f"vd_{tag} d_{tag} 0 {vds}")
                lines.append(f"x_{tag} d_{tag} gn 0 0 sky130_fd_pr__{device} w={width:g} l={length:g} "
                             f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
                names.append(tag)

    # PMOS, source and n-well at vref, gate at ground
    for device, length in PMOS:
        for width in WIDTHS_UM:
            area, perimeter = junction(width)
            for mode, vds in (("lin", VDS_SMALL), ("sat", VREF)):
                tag = f"{device}_{width:g}_{mode}"
                lines.append(f"vd_{tag} vref d_{tag} {vds}")
                lines.append(f"x_{tag} d_{tag} gp vref vref sky130_fd_pr__{device} w={width:g} l={length:g} "
                             f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
                names.append(tag)

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg {NMOS_GATES[0]} {NMOS_GATES[-1]} {NMOS_GATES[1] - NMOS_GATES[0]:.4g}",
        f"wrdata {out} " + " ".join(f"i(vd_{name})" for name in names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def simulate(section, temp, work):
    out = work / f"ron_{section}_{temp}.txt"
    text, names = deck(section, temp, out)
    path = work / f"ron_{section}_{temp}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
    log = run.stdout + run.stderr
    if run.returncode != 0 or not out.exists() or "error" in log.lower():
        sys.stderr.write(log)
        raise SystemExit(f"ngspice failed on {section} at {temp} C")

    rows = [line.split() for line in out.read_text().splitlines()]
    header, data = rows[0], [[float(x) for x in row] for row in rows[1:]]
    if len(data) != len(NMOS_GATES):
        raise SystemExit(f"unexpected sweep length in {out}")
    return {name: [row[header.index(f"i(vd_{name})")] for row in data] for name in names}, \
        [row[0] for row in data]


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    nmos_rows, pmos_rows = [], []
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        for corner, section, temp in CORNERS:
            currents, gates = simulate(section, temp, work)

            for device, length in NMOS:
                for width in WIDTHS_UM:
                    for index, vgs in enumerate(gates):
                        lin = abs(currents[f"{device}_{width:g}_lin"][index])
                        sat = abs(currents[f"{device}_{width:g}_sat"][index])
                        nmos_rows.append((corner, section, temp, device, length, width, round(vgs, 3),
                                          VDS_SMALL / lin * width, sat / width * 1e6))

            for device, length in PMOS:
                for width in WIDTHS_UM:
                    lin = abs(currents[f"{device}_{width:g}_lin"][0])
                    sat = abs(currents[f"{device}_{width:g}_sat"][0])
                    pmos_rows.append((corner, section, temp, device, length, width, VREF,
                                      VDS_SMALL / lin * width, sat / width * 1e6))

    header = ("corner,process,temp_c,device,l_um,w_um,vgs_v,ron_w_ohm_um,idsat_ua_per_um")
    for name, rows, note in (
        ("ron_nmos.csv", nmos_rows, "NMOS, source and body at 0 V"),
        ("ron_pmos.csv", pmos_rows, "PMOS, source and n-well at vref 1.2 V, gate at 0 V (vgs is source to gate)"),
    ):
        text = [f"# generated by design/switch_tables.py; {note}; ron at vds {VDS_SMALL * 1e3:g} mV, "
                f"idsat at vds {VREF:g} V", header]
        for row in rows:
            corner, section, temp, device, length, width, vgs, ron_w, idsat = row
            text.append(f"{corner},{section},{temp},{device},{length:g},{width:g},{vgs:g},"
                        f"{ron_w:.0f},{idsat:.1f}")
        (TABLES / name).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
