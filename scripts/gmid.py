#!/usr/bin/env python3
"""gm/ID, switch and delay tables of the kit's sg13_lv devices, from ngspice sweeps."""
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from chequer import waveform  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The locked corners of the specification
CORNERS = {
    "typ": ("tt", 1.2, 25, "typ"),
    "slow_cold": ("ss", 1.08, -40, "wcs"),
    "fast_hot": ("ff", 1.32, 85, "bcs"),
}
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
FIELDS = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]


def run_deck(text, folder):
    deck = folder / "sweep.sp"
    deck.write_text(text)
    init = "".join(f"osdi {PDK / 'osdi' / name}\n" for name in OSDI)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    data = np.loadtxt(folder / "out.txt", skiprows=1)
    return np.atleast_2d(data)


def header(corner):
    process, vdd, temp, _ = CORNERS[corner]
    return (f"* sweep at {corner}\n"
            f".lib {PDK}/models/cornerMOSlv.lib mos_{process}\n"
            f".temp {temp}\n")


def saves(kind):
    device = f"n.xm1.nsg13_lv_{kind}"
    return " ".join(f"@{device}[{field}]" for field in FIELDS)


def amplifier_table(corner, kind, length, folder):
    """gm/ID against current density with |VDS| = 0.3 V and the source at ground."""
    sign = 1 if kind == "nmos" else -1
    bulk = "0" if kind == "nmos" else "0"
    text = header(corner) + f"""
Vd d 0 {sign * 0.3}
Vg g 0 0
XM1 d g 0 {bulk} sg13_lv_{kind} w=2u l={length}u
.control
set wr_singlescale
set wr_vecnames
save {saves(kind)}
dc Vg 0 {sign * 1.0} {sign * 0.01}
wrdata out.txt {saves(kind)}
.endc
.end
"""
    data = run_deck(text, folder)
    ids, gm, gds = np.abs(data[:, 1]), np.abs(data[:, 2]), np.abs(data[:, 3])
    cgate = data[:, 4] + data[:, 5] + data[:, 6]
    rows = []
    for target in (25, 20, 15, 10, 5):
        ratio = gm / np.maximum(ids, 1e-15)
        index = np.argmin(np.abs(ratio - target))
        density = ids[index] / 2.0
        rows.append((target, density, gm[index] / max(gds[index], 1e-15),
                     gm[index] / (2 * np.pi * cgate[index]) / 1e9))
    return rows


def switch_table(corner, kind, length, folder):
    """On-conductance and gate capacitance per um at a channel level of 0.3 to 0.9 V."""
    _, vdd, _, _ = CORNERS[corner]
    gate = vdd if kind == "nmos" else 0.0
    bulk = "0" if kind == "nmos" else str(vdd)
    text = header(corner) + f"""
Vs s 0 0.6
Vx d s 0.01
Vg g 0 {gate}
XM1 d g s b sg13_lv_{kind} w=1u l={length}u
Vb b 0 {bulk}
.control
set wr_singlescale
set wr_vecnames
save {saves(kind)}
dc Vs 0.3 0.9 0.1
wrdata out.txt {saves(kind)}
.endc
.end
"""
    data = run_deck(text, folder)
    conductance = np.abs(data[:, 1]) / 0.01
    cgate = data[:, 4] + data[:, 5] + data[:, 6]
    return data[:, 0], conductance, cgate


def delay_table(corner, folder):
    """Delay and 10-90% edge of a 1 um / 2 um inverter driven by its like, into loads in fF."""
    _, vdd, _, _ = CORNERS[corner]
    loads = (5, 20, 50, 100, 200)
    stages = []
    for index, load in enumerate(loads):
        stages.append(f"XN{index}a m{index} in 0 0 sg13_lv_nmos w=1u l=0.13u\n"
                      f"XP{index}a m{index} in vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
                      f"XN{index}b out{index} m{index} 0 0 sg13_lv_nmos w=1u l=0.13u\n"
                      f"XP{index}b out{index} m{index} vdd vdd sg13_lv_pmos w=2u l=0.13u\n"
                      f"C{index} out{index} 0 {load}f\n")
    vectors = " ".join(f"v(m{index}) v(out{index})" for index in range(len(loads)))
    text = header(corner) + f"""
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
{''.join(stages)}
.control
set wr_singlescale
set wr_vecnames
tran 2p 12n
wrdata out.txt v(in) {vectors}
.endc
.end
"""
    data = run_deck(text, folder)
    time = data[:, 0]

    def first(edges):
        later = edges[edges > 1e-9]
        if not len(later):
            raise RuntimeError("no crossing")
        return later[0]

    rows = []
    for index, load in enumerate(loads):
        driver, output = data[:, 2 + 2 * index], data[:, 3 + 2 * index]
        start = first(waveform.falling_edges(time, driver, vdd / 2))
        delay = first(waveform.rising_edges(time, output, vdd / 2)) - start
        edge = (first(waveform.rising_edges(time, output, 0.9 * vdd))
                - first(waveform.rising_edges(time, output, 0.1 * vdd)))
        rows.append((load, delay, edge))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        print(f"# gm/ID tables at {args.corner}, |VDS| = 0.3 V, source grounded")
        print("device  L_um  gm/ID  ID/W_uA/um  gm/gds  fT_GHz")
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                for target, density, gain, ft in amplifier_table(args.corner, kind, length, folder):
                    print(f"{kind}  {length:4.2f}  {target:5.1f}  {density * 1e6:9.3f}  {gain:6.1f}  {ft:6.2f}")
        print(f"\n# switch tables at {args.corner}: on-conductance uS/um and gate capacitance fF/um")
        print("device  L_um  " + "  ".join(f"g@{v:.1f}" for v in np.arange(0.3, 0.95, 0.1))
              + "  Cg_fF/um  tau_ps(g@0.6, 1 um into its own Cg)")
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                levels, conductance, cgate = switch_table(args.corner, kind, length, folder)
                mid = np.argmin(np.abs(levels - 0.6))
                cells = "  ".join(f"{g * 1e6:6.1f}" for g in conductance)
                print(f"{kind}  {length:4.2f}  {cells}  {cgate[mid] * 1e15:6.2f}"
                      f"  {cgate[mid] / max(conductance[mid], 1e-12) * 1e12:8.2f}")
        print(f"\n# delay table at {args.corner}: 1 um / 2 um inverter, rising output")
        print("load_fF  delay_ps  edge_10_90_ps")
        for load, delay, edge in delay_table(args.corner, folder):
            print(f"{load:6d}  {delay * 1e12:8.1f}  {edge * 1e12:8.1f}")


if __name__ == "__main__":
    main()
