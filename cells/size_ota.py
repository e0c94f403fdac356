"""Transconductor and biquad capacitor sizes"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

INOM = 0.80e-6
CODES = (0, 13, 31)
GM_TARGET = 4.44e-6
X_TARGET = 0.92
TAIL_RATIO = 10 / 12.5
TOP_RATIO = 0.75
VDSAT_MAX = 0.12

RPPD_WIDTH = 0.5

CORNERS = {
    "typ": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", 0, 1.14),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", 70, 1.32),
    "ss_bcs": ("mos_ss", "res_bcs", "cap_bcs", 0, 1.14),
    "ff_wcs": ("mos_ff", "res_wcs", "cap_wcs", 70, 1.32),
}

# output common mode of ota_gain at each corner, the bar on vds - vdss, and how far below vrefn the
# NMOS booster holds the folding node
OUTPUT_CM = {"typ": 0.40, "slow_cold": 0.41, "fast_hot": 0.39, "ss_bcs": 0.41, "ff_wcs": 0.39}
CASCODE_MARGIN = 0.05
SINK_MARGIN = 0.05
BOOSTER_OFFSET = 0.007
VREFN_TOP = "w=120u l=1u ng=12"
VREFN_BOTTOM_LENGTHS = (20, 22.5, 25, 27.5, 30)

# Codes that each corner's calibration lands on (cal after the trim centring, ff_wcs from the
# crossing run). The sinks need their room at the lowest, the NMOS cascodes theirs at the highest.
LANDING_CODES = {"typ": (10, 12), "slow_cold": (25, 28), "fast_hot": (2, 3), "ff_wcs": (28, 29)}

MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18
C1 = 10e-12
C2 = 20e-12
GROUNDED_2 = 1.0e-12
GROUNDED_1 = 3 * GROUNDED_2
ADC_LOAD = 0.25e-12
WIRE_PER_NODE = 30e-15
GATE_LOAD = 35e-15


def dac_current(code):
    return INOM * (0.5 + code / 31)


def run_spice(body, folder, corner="typ"):
    """Run one ngspice deck at a corner (typical unless named) and return its printed values by name."""
    process, resistor, capacitor, temperature, supply = CORNERS[corner]
    deck = folder / "deck.sp"
    deck.write_text(
        "sizing\n"
        f".lib cornerMOSlv.lib {process}\n.lib cornerRES.lib {resistor}\n.lib cornerCAP.lib {capacitor}\n"
        f".temp {temperature}\n.param vdd={supply}\n"
        + body
        + "\n.end\n"
    )
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True
    )
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("Doing"):
            name, value = line.split(" = ", 1)
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                pass
    if not values:
        sys.exit(f"ngspice gave no values:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return values


def device_point(folder, kind, width, length, fingers, current, vds, vsb=0.0):
    """gm, gds and Vgs of one device at a drain current and |Vds|, from a gate sweep."""
    name = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    probe = f"n.xm.n{name}"
    if kind == "n":
        net = f"vs s 0 {vsb}\nvd d s {vds}\nvg g s 0\nxm d g s 0 {name} w={width}u l={length}u ng={fingers}\n"
        sweep = "dc vg 0 0.9 1m"
    else:
        net = (
            f"vs s 0 {1.2 - vsb}\nvd d s {-vds}\nvg g s 0\nvb b 0 1.2\n"
            f"xm d g s {'b' if vsb else 's'} {name} w={width}u l={length}u ng={fingers}\n"
        )
        sweep = "dc vg 0 -0.9 -1m"
    body = (
        f"{net}.control\nsave @{probe}[ids] @{probe}[gm] @{probe}[gds]\n{sweep}\n"
        f"let id = abs(@{probe}[ids])\nlet gm = @{probe}[gm]\nlet gds = @{probe}[gds]\n"
        "wrdata sweep.txt id gm gds\n.endc"
    )
    deck = folder / "deck.sp"
    deck.write_text(
        "sizing\n.lib cornerMOSlv.lib mos_tt\n" + body + "\n.end\n"
    )
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True)
    data = np.loadtxt(folder / "sweep.txt", ndmin=2)
    (folder / "sweep.txt").unlink()
    gate, drain_current = np.abs(data[:, 0]), data[:, 1]
    order = np.argsort(drain_current)
    log_current = np.log(drain_current[order])
    point = {"vgs": float(np.interp(np.log(current), log_current, gate[order]))}
    for key, column in (("gm", 3), ("gds", 5)):
        point[key] = float(np.interp(np.log(current), log_current, np.abs(data[order, column])))
    return point


def rppd_per_um(folder):
    """Resistance of a 0.5u rppd per micron of length, from the kit's model."""
    values = run_spice(
        f"vr a 0 1\nxr a 0 0 rppd w={RPPD_WIDTH}u l=200u\n.control\nop\nlet r = -1 / i(vr)\nprint r\n.endc",
        folder,
    )
    return values["r"] / 200


def mim(width, length):
    return MIM_AREA * width * length + 2 * MIM_EDGE * (width + length)


def square_side(capacitance):
    side = brentq(lambda s: mim(s, s) - capacitance, 1.0, 500.0)
    return np.round(side * 20) / 20


def input_pair(folder):
    print("Input pair (PMOS, L = 2u, 8 fingers, body on source, Vsd 0.5 V)")
    current = TAIL_RATIO * dac_current(13)
    gm_needed = 2 * (1 + X_TARGET) * GM_TARGET
    print(f"  code 13 carries {current * 1e6:.3f} uA; gm needed {gm_needed * 1e6:.2f} uS")
    widths = np.arange(36, 60, 4)
    gms = []
    for width in widths:
        point = device_point(folder, "p", width, 2, 8, current, 0.5)
        gms.append(point["gm"])
        print(f"  W = {width:4.1f}u  gm = {point['gm'] * 1e6:6.2f} uS  Vsg = {abs(point['vgs']):.3f} V")
    width = float(np.interp(gm_needed, gms, widths))
    width = 4 * np.round(width / 4)
    gm = float(np.interp(width, widths, gms))
    resistance = 2 * X_TARGET / gm
    per_um = rppd_per_um(folder)
    length = np.round(resistance / per_um)
    print(f"  take W = {width:.0f}u: gm = {gm * 1e6:.2f} uS")
    print(f"  R = 2 x / gm = {resistance / 1e3:.1f} kOhm; rppd is {per_um:.1f} Ohm/um, so w = {RPPD_WIDTH}u l = {length:.0f}u")
    print(f"  Gm = gm / (2 (1 + x)) = {gm / (2 * (1 + X_TARGET)) * 1e6:.3f} uS per side")
    print(f"  tails 6u/12.5u carry {TAIL_RATIO:.2f} of the 6u/10u bias diode's current")

    # trim range, weak inversion keeps x proportional to the current
    for code in (0, 31):
        point = device_point(folder, "p", width, 2, 8, TAIL_RATIO * dac_current(code), 0.5)
        x = point["gm"] * resistance / 2
        ratio = (x / (1 + x)) / (X_TARGET / (1 + X_TARGET))
        print(f"  code {code:2d}: gm = {point['gm'] * 1e6:5.2f} uS, x = {x:.2f}, Gm {ratio:.3f} of code 13")
    return width, resistance


def low_vdsat_fingers(folder, kind, finger_width, length, current, label):
    """Fewest equal fingers that keep 2 Id/gm under VDSAT_MAX."""
    for fingers in range(1, 13):
        point = device_point(folder, kind, finger_width * fingers, length, fingers, current, 0.2)
        vdsat = 2 * current / point["gm"]
        if vdsat <= VDSAT_MAX:
            print(
                f"  {label}: {fingers} x {finger_width}u/{length}u, 2 Id/gm = {vdsat:.3f} V "
                f"at {current * 1e6:.2f} uA, gm = {point['gm'] * 1e6:.1f} uS"
            )
            return fingers
    sys.exit(f"{label}: no finger count reaches {VDSAT_MAX} V")


def sinks_and_sources(folder):
    print("Sinks and top sources at code 31, 0.2 V across")
    current = dac_current(31)
    peak = TAIL_RATIO * current * 0.05 * GM_TARGET / (TAIL_RATIO * dac_current(13))
    print(f"  peak signal current for 50 mV: {peak / current:.2f} I; top sources at {TOP_RATIO} I keep the cascodes on")
    sink_current = (TAIL_RATIO + TOP_RATIO) * current
    sink = low_vdsat_fingers(folder, "n", 3, 10, sink_current, f"sink, all of {TAIL_RATIO + TOP_RATIO:.2f} I")
    top = low_vdsat_fingers(folder, "p", 6, 5, TOP_RATIO * current, f"top source, {TOP_RATIO} I")
    fixed = int(np.round(4 * (TAIL_RATIO + TOP_RATIO - 0.5)))
    print(f"  fixed sink: {fixed} units on vbn (I/4 each), the CMFB sink 0.5 I on cmc")
    print(f"  top sources: {top} units on vbtop (I/4 each)")
    return sink, top


def references(folder):
    print("PMOS booster reference and NMOS copies (self-cascodes on I/4)")
    for code in CODES:
        quarter = dac_current(code) / 4
        body = (
            f"vdd vdd 0 1.2\n"
            f"in vdd g {quarter}\nxt g g r 0 sg13_lv_nmos w=4u l=1u\nxb r g 0 0 sg13_lv_nmos w=0.5u l=20u\n"
            f"ip h 0 {quarter}\nxpt h h q vdd sg13_lv_pmos w=8u l=1u\nxpb q h vdd vdd sg13_lv_pmos w=1u l=10u\n"
            ".control\nop\nprint 1.2-v(q) v(g)\n.endc"
        )
        values = run_spice(body, folder)
        vrefp, gate = list(values.values())[:2]
        print(f"  code {code:2d}: vrefp = {vrefp:.3f} V below vdd, copy gate {gate:.3f} V")


def vrefn_reference(folder):
    """Bottom length of the vrefn self-cascode, fed from vbp through the real bias cell at each corner."""
    print(f"vrefn self-cascode on its own I/4 from vbtop, top {VREFN_TOP}, bottom 3u wide")
    print(
        f"  sink margin at each corner's lowest landing code less {SINK_MARGIN * 1e3:.0f} mV, and NMOS "
        f"cascode margin at its highest less {CASCODE_MARGIN * 1e3:.0f} mV (mV)"
    )
    shutil.copy(ROOT / "cells" / "bias.spice", folder / "bias.spice")
    sinks = {length: [] for length in VREFN_BOTTOM_LENGTHS}
    cascodes = {length: [] for length in VREFN_BOTTOM_LENGTHS}
    lowest_of_all = min(low for low, _ in LANDING_CODES.values())
    for corner, (lowest, highest) in LANDING_CODES.items():
        supply = CORNERS[corner][4]
        for code in (lowest, highest):
            bits = "".join(f"vc{k} c{k} 0 {supply * ((code >> k) & 1)}\n" for k in range(5))
            branches = "".join(
                f"xf{k} g{k} vbtop vdd vdd sg13_lv_pmos w=6u l=5u\n"
                f"xt{k} g{k} g{k} r{k} 0 sg13_lv_nmos {VREFN_TOP}\n"
                f"xb{k} r{k} g{k} 0 0 sg13_lv_nmos w=3u l={length}u\n"
                for k, length in enumerate(VREFN_BOTTOM_LENGTHS)
            )

            # vbtop as in the cell, through the copy self-cascode
            top_bias = (
                "xm2 cg vbp vdd vdd sg13_lv_pmos w=1.5u l=10u\n"
                "xct cg cg cm 0 sg13_lv_nmos w=4u l=1u\nxcb cm cg 0 0 sg13_lv_nmos w=0.5u l=20u\n"
                "xm3t vbtop cg m3 0 sg13_lv_nmos w=4u l=1u\nxm3b m3 cg 0 0 sg13_lv_nmos w=0.5u l=20u\n"
                "xmbp vbtop vbtop vdd vdd sg13_lv_pmos w=6u l=5u\n"
            )

            # cascode at the top sources' 0.75 I, sink unit at I/4
            probes = (
                "xfc c vbp vdd vdd sg13_lv_pmos w=4.5u l=10u ng=3\nxc c c 0 0 sg13_lv_nmos w=8u l=1u\n"
                "xfs s vbp vdd vdd sg13_lv_pmos w=1.5u l=10u\nxs s s 0 0 sg13_lv_nmos w=3u l=10u\n"
            )
            reads = " ".join(f"v(r{k})" for k in range(len(VREFN_BOTTOM_LENGTHS)))
            body = (
                f".include bias.spice\nvdd vdd 0 {supply}\nven en 0 {supply}\n{bits}"
                "xbias vbp en c0 c1 c2 c3 c4 vdd 0 bias\n"
                + top_bias + branches + probes
                + f".control\nop\nprint @n.xc.nsg13_lv_nmos[vdss] @n.xs.nsg13_lv_nmos[vdss] {reads}\n.endc"
            )
            values = list(run_spice(body, folder, corner).values())
            cascode, sink, levels = values[0], values[1], values[2:]
            line = f"  {corner:9s} code {code:2d}:"
            for length, level in zip(VREFN_BOTTOM_LENGTHS, levels):
                fold = level - BOOSTER_OFFSET
                if code == highest:
                    margin = OUTPUT_CM[corner] - fold - cascode - CASCODE_MARGIN
                    cascodes[length].append(margin)
                else:
                    margin = fold - sink - SINK_MARGIN
                    if code == lowest_of_all:
                        sinks[length].append(margin)
                line += f"  l={length}u {level * 1e3:4.0f} mV ({margin * 1e3:+4.0f})"
            print(line)
    # The shortest bottom that gives the sinks their margin at the lowest code of all leaves the
    # cascodes the most. Slow_cold's sinks then keep less than the bar at its own codes, because vrefn
    # falls there faster than their saturation voltage.
    enough = [length for length in VREFN_BOTTOM_LENGTHS if min(sinks[length]) >= 0]
    best = enough[0] if enough else VREFN_BOTTOM_LENGTHS[-1]
    print(
        f"  take l = {best}u: sinks at code {lowest_of_all} {min(sinks[best]) * 1e3:+.0f} mV and cascodes "
        f"{min(cascodes[best]) * 1e3:+.0f} mV beyond their bars in this estimate"
    )
    print("  ota_gain on the drawn cell is the judge: sink 56 mV at fast_hot code 2, NMOS cascode 24 mV at ff_wcs code 29")


def boosters(folder):
    print("Booster compensation")
    current = dac_current(13) / 16
    point = device_point(folder, "p", 2, 2, 1, current, 0.2, vsb=0.5)
    crossover = 1.5e6
    total = point["gm"] / (2 * np.pi * crossover)
    side = square_side(total - GATE_LOAD)
    print(
        f"  input gm {point['gm'] * 1e6:.2f} uS at {current * 1e9:.0f} nA; {crossover / 1e6:.1f} MHz "
        f"needs {total * 1e15:.0f} fF, less {GATE_LOAD * 1e15:.0f} fF of gate and drains: "
        f"cap_cmim w = l = {side:.1f}u"
    )


def pin_capacitance(folder):
    print("Pin capacitance of cells/ota.spice at code 13, 100 kHz")
    shutil.copy(ROOT / "cells" / "ota.spice", folder / "ota.spice")
    body = f""".include ota.spice
vdd vdd 0 1.2
ib vbp 0 {dac_current(13)}
xdiode vbp vbp vdd vdd sg13_lv_pmos w=6u l=10u
vcm vcm 0 0.4
vip ip vcm dc 0 ac 0.5
vin in vcm dc 0 ac -0.5
xin ip in op on vcm c1 c1 vbp n1 n1 p1 p1 vdd vdd 0 ota
vop op vcm 0
von on vcm 0
vip2 ip2 vcm 0
vin2 in2 vcm 0
xout ip2 in2 op2 on2 vcm c2 c2 vbp n2 n2 p2 p2 vdd vdd 0 ota
vop2 op2 vcm dc 0 ac 0.5
von2 on2 vcm dc 0 ac -0.5
.control
op
let supply = -i(vdd)
print supply
ac lin 1 100k 100k
let c_in = -imag(i(vip)) / (2 * pi * 100k * 0.5)
let c_out = -imag(i(vop2)) / (2 * pi * 100k * 0.5)
let gm = real(i(vop))
print c_in c_out gm
.endc"""
    values = list(run_spice(body, folder).values())
    supply, c_in, c_out, gm = values[0], values[1], values[2], abs(values[3])
    ota_current = (supply - dac_current(13)) / 2
    print(f"  input {c_in * 1e15:.0f} fF and output {c_out * 1e15:.0f} fF per side (differential drive)")
    print(f"  Gm {gm * 1e6:.3f} uS per side, supply {ota_current * 1e6:.2f} uA per ota")
    return c_in, c_out, ota_current


def biquad_capacitors(c_in, c_out):
    print("Biquad capacitors per side (C = 2 Cf + Cgnd + Cpar)")

    # node 1 holds the outputs of Gin, Gq and Gfb and the inputs of Gq and G2
    parasitic_1 = 3 * c_out + 2 * c_in + WIRE_PER_NODE
    floating_1 = (C1 - GROUNDED_1 - parasitic_1) / 2

    # node 2 holds the output of G2, the input of Gfb and the ADC driver
    parasitic_2 = c_out + c_in + WIRE_PER_NODE + ADC_LOAD
    floating_2 = (C2 - GROUNDED_2 - parasitic_2) / 2
    for node, total, grounded, parasitic, floating in (
        (1, C1, GROUNDED_1, parasitic_1, floating_1),
        (2, C2, GROUNDED_2, parasitic_2, floating_2),
    ):
        half = floating / 2
        print(
            f"  node {node}: {total * 1e12:.1f} pF = 2 x {floating * 1e12:.3f} + {grounded * 1e12:.2f} "
            f"+ {parasitic * 1e12:.3f} pF"
        )
        print(f"    floating halves {half * 1e12:.3f} pF, cap_cmim w = l = {square_side(half):.2f}u")
        print(f"    grounded {grounded * 1e12:.2f} pF, cap_cmim w = l = {square_side(grounded):.2f}u")


def current_budget(ota_current):
    print("Current per ota in units of I")
    branches = {
        "tails": 2 * TAIL_RATIO,
        "top sources": 2 * TOP_RATIO,
        "reference branches": 5 * 0.25,
        "CMFB tails": 2 * 0.25,
        "NMOS-cascode boosters": 2 * 0.125,
        "PMOS-cascode boosters": 2 * 0.25,
    }
    for name, share in branches.items():
        print(f"  {name:22s} {share:.3f} I")
    total = sum(branches.values())
    print(f"  total {total:.2f} I: {total * dac_current(31) * 1e6:.2f} uA at code 31")
    print(f"  simulated at code 13: {ota_current / dac_current(13):.2f} I (the narrow I/4 and I/8 devices run 10% high)")


def leakages(folder, corner, devices):
    """Drain current of each (kind, width, length, gate, drain) device with its source and body on its
    rail. An NMOS listed with kind "n_vdd" has its source on vdd instead."""
    body = "vdd vdd 0 {vdd}\n"
    for k, (kind, width, length, gate, drain) in enumerate(devices):
        if kind.startswith("n"):
            source = "vdd" if kind == "n_vdd" else "0"
            body += (
                f"vd{k} d{k} 0 {drain}\nvg{k} g{k} 0 {gate}\n"
                f"xm{k} d{k} g{k} {source} 0 sg13_lv_nmos w={width}u l={length}u\n"
            )
        else:
            body += (
                f"vd{k} vdd d{k} {drain}\nvg{k} vdd g{k} {gate}\n"
                f"xm{k} d{k} g{k} vdd vdd sg13_lv_pmos w={width}u l={length}u\n"
            )
    prints = " ".join(f"abs(i(vd{k}))" for k in range(len(devices)))
    values = list(run_spice(body + f".control\nop\nprint {prints}\n.endc", folder, corner).values())
    return values[: len(devices)]


def sleep_devices(folder):
    print("Sleep pins")
    # compare output pins to vss and returned to awake, at 0.4 V and 0.5 V
    supply = CORNERS["fast_hot"][4]
    low, high = leakages(folder, "fast_hot", [("n", 0.15, 0.13, 0, 0.4), ("n", 0.15, 0.13, 0, 0.5)])
    print(
        f"  fast_hot: an output pin to vss leaks {low * 1e9:.3f} nA at 0.4 V and conducts "
        f"{(high - low) / 0.1 * 1e9:.2f} nS"
    )
    low, high = leakages(folder, "fast_hot", [("n_vdd", 0.15, 0.13, 0, 0.4), ("n_vdd", 0.15, 0.13, 0, 0.5)])
    print(
        f"  fast_hot: returned to awake at {supply} V it leaks {low * 1e12:.3f} pA and conducts "
        f"{(high - low) / 0.1 * 1e12:.3f} pS"
    )
    # compare PMOS pin lengths
    short, long = leakages(folder, "fast_hot", [("p", 0.15, 0.13, 0, supply), ("p", 0.15, 0.3, 0, supply)])
    print(f"  fast_hot: a PMOS pin leaks {short * 1e9:.3f} nA at l=0.13u and {long * 1e9:.3f} nA at l=0.3u")


def main():
    print("Transconductor sizing on the kit's typical models, 27 C, 1.2 V")
    for code in CODES:
        print(f"  code {code:2d}: I = {dac_current(code) * 1e6:.3f} uA")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
        input_pair(folder)
        sinks_and_sources(folder)
        references(folder)
        vrefn_reference(folder)
        boosters(folder)
        c_in, c_out, ota_current = pin_capacitance(folder)
        biquad_capacitors(c_in, c_out)
        current_budget(ota_current)
        sleep_devices(folder)


if __name__ == "__main__":
    main()
