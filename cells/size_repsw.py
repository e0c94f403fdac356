"""Replica switch sizes"""

import numpy as np
from scipy.optimize import brentq

# Kit figures, from benches/blocks/repsw_ron.sp and device_points.sp
RON_TG_UNIT_SLOW = {0.35: 2.91e3, 0.45: 6.66e3, 0.55: 22.4e3, 0.60: 25.1e3}  # NMOS 1u + PMOS 2u
COX = 12e-15            # F/um2, from the gate capacitance of the comparator input device
DRAIN_C_UNIT = 2.35e-15  # F, NMOS 1u + PMOS 2u off, seen from one side
VT_N, VT_P = 0.45, 0.40  # V, typical with body effect near 0.45 V
LEAK_N_PER_UM = 1.1e-9   # A/um at fast_hot, l=0.13u
LEAK_P_PER_UM = 0.3e-9   # A/um at fast_hot, l=0.3u

# Replica
C_SIDE = 9.5e-12        # Crep per side, 2 Cf + Cg
R_VCM = 10e3
T_PRELOAD = 2e-6
STEP = 0.144            # preload step on capn
RESIDUE = 20e-6         # allowed settling residue
RAMP = 0.142
VDD = 1.2


def tg_ron(width_n, signal=0.60):
    return RON_TG_UNIT_SLOW[signal] / (width_n / 1e-6)


def main():
    print("Preload switches")
    taus = np.log(STEP / RESIDUE)
    r_total = T_PRELOAD / taus / C_SIDE
    r_switch = r_total - R_VCM
    print(f"  {taus:.1f} time constants in {T_PRELOAD * 1e6:.0f} us: R total under {r_total / 1e3:.1f} kOhm")
    print(f"  switch under {r_switch / 1e3:.1f} kOhm at 0.6 V in slow_cold")
    width = brentq(lambda w: tg_ron(w) - r_switch, 0.2e-6, 20e-6)
    chosen = 2e-6
    print(f"  NMOS width {width * 1e6:.2f} um needed, {chosen * 1e6:.0f} um chosen with PMOS twice as wide")
    r_chosen = tg_ron(chosen)
    tau = (R_VCM + r_chosen) * C_SIDE
    print(f"  Ron {r_chosen / 1e3:.1f} kOhm, tau {tau * 1e9:.0f} ns, residue {STEP * np.exp(-T_PRELOAD / tau) * 1e6:.0f} uV")

    # Half the channel charge goes to Crep at turn-off
    print("Preload charge injection, half the channel charge onto Crep")
    length = 0.13
    injected = {}
    for name, level in (("capp", 0.40), ("capn", 0.544)):
        q_n = COX * 2.0 * length * max(VDD - level - VT_N, 0)
        q_p = COX * 4.0 * length * max(level - VT_P, 0)
        injected[name] = (-q_n + q_p) / 2 / C_SIDE
        print(f"  {name} at {level:.3f} V: NMOS {q_n * 1e15:.2f} fC, PMOS {q_p * 1e15:.2f} fC, "
              f"net {injected[name] * 1e3:+.3f} mV")
    difference = injected["capp"] - injected["capn"]
    print(f"  differential {difference * 1e3:+.3f} mV, {100 * difference / RAMP:+.3f}% of the ramp")

    print("Output chopper")
    c_ota_side = 2 * DRAIN_C_UNIT + 2e-15
    loss = 2 * c_ota_side / C_SIDE
    print(f"  two switches and 2 fF of wire: {c_ota_side * 1e15:.1f} fF per ota-side node")
    print(f"  loss at the chop {100 * loss:.2f}% of the voltage across Crep")
    print(f"  Ron {tg_ron(1e-6) / 1e3:.0f} kOhm worst, Gm Ron = {4.44e-6 * tg_ron(1e-6):.2f}")

    print("Input chopper")
    r_input = tg_ron(0.5e-6)
    print(f"  Ron {r_input / 1e3:.0f} kOhm worst into about 200 fF of ota gate: "
          f"{r_input * 200e-15 * 1e9:.0f} ns")

    print("Control logic leakage at fast_hot")
    gates = 19
    per_gate = 0.5 * (0.15 * LEAK_N_PER_UM + 0.6 * LEAK_P_PER_UM)
    print(f"  {gates} gates at {per_gate * 1e9:.2f} nA: {gates * per_gate * 1e9:.1f} nA")

    # Held, two NOR stacks sit at vss under an off 1.2u PMOS and two at vdd over an off holder
    print("Stack node holders, held state at fast_hot")
    stacks_low = 2 * 1.2 * LEAK_P_PER_UM
    stacks_high = 2 * 0.15 * LEAK_N_PER_UM
    print(f"  PMOS over held nodes {stacks_low * 1e9:.2f} nA, holders off {stacks_high * 1e9:.2f} nA "
          f"(l=0.13u figure, so an upper bound for l=0.3u)")
    print(f"  {(stacks_low + stacks_high) * 1e9:.1f} nA estimated, against the 1 uA power-down limit "
          f"of the chip")
    print("  repsw_charge measures 4.8 nA more at ff_wcs, so the PMOS figure above is low")


if __name__ == "__main__":
    main()
