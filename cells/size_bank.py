"""Capacitor bank sizes"""

import numpy as np
from scipy.optimize import brentq

AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

# node capacitance per side, from netlists/size_biquad.py
C1_PER_SIDE = 9.844e-12
C2_PER_SIDE = 20.300e-12

# Switch figures at slow_cold, from benches/blocks/bank_switch.sp
RON_SLOW = 303.0         # ohm, w=10u l=0.13u, plate and node at 0.4 V
COFF_NODE = 6.75e-15     # F, open switch seen from its node, junction and overlap
SWITCH_WIDTH = 10.0
CAP_SLOW = 1.10          # wcs MIM at slow_cold

# fc25/fc of the held .ac at typ (code 14) with a trial bank of 70.55 um halves
TRIAL_HALF_SIDE = 70.55
FC_RATIO_MEASURED = 0.25100

# Hold switch leakage at fast_hot, 0.4 V from vcm to a plate at vss, by (w, l) in um, from
# benches/blocks/bank_switch.sp
HOLD_LEAK_FAST = {
    (0.15, 0.13): 0.173e-9,
    (0.3, 0.13): 0.154e-9,
    (0.5, 0.13): 0.236e-9,
    (0.3, 0.18): 0.406e-9,
    (0.3, 0.25): 0.907e-9,
    (0.3, 0.5): 2.06e-9,
}
PLATES = 6

# Drawn bank: each half in UNITS squares, with the plate and wiring capacitance per side that the
# bank_cap bench measured on the extracted bank at typ with 24.98 um units
UNITS = 8
DRAWN_LOAD = 249e-15

CORNER_RATIO = 4.0
SELECT_FREQ = 25e3
RON_BUDGET = 0.003
COFF_BUDGET = 0.002


def mim(width, length):
    return AREA_F_PER_UM2 * width * length + 2 * EDGE_F_PER_UM * (width + length)


def square_side(capacitance):
    return brentq(lambda side: mim(side, side) - capacitance, 1.0, 500.0)


def rounded(side):
    return float(np.round(side * 20) / 20)


def ideal_ratio(per_side):
    """fc25/fc of the ideal biquad with one unit on node 1 and two on node 2."""
    return np.sqrt(C1_PER_SIDE * C2_PER_SIDE / ((C1_PER_SIDE + per_side) * (C2_PER_SIDE + 2 * per_side)))


def main():
    # bank per side from the capacitor ratio alone
    exact = 1e-12 * brentq(lambda pf: ideal_ratio(pf * 1e-12) - 1 / CORNER_RATIO, 1.0, 200.0)
    print(f"bank {exact * 1e12:.2f} pF per side (2 Cf) for fc/{CORNER_RATIO:g} on the capacitors alone")

    # correct for the transistors' excess phase and the unscaled parasitics
    trial = 2 * 2 * mim(TRIAL_HALF_SIDE, TRIAL_HALF_SIDE)
    per_side = exact
    if FC_RATIO_MEASURED is not None:
        lift = FC_RATIO_MEASURED / ideal_ratio(trial)
        per_side = 1e-12 * brentq(lambda pf: lift * ideal_ratio(pf * 1e-12) - 1 / CORNER_RATIO, 1.0, 200.0)
        print(f"trial bank {trial * 1e12:.2f} pF per side measured fc25/fc = {FC_RATIO_MEASURED:.4f}, "
              f"{100 * (lift - 1):+.2f}% against the capacitors")
    half = per_side / 4
    side = rounded(square_side(half))
    print(f"floating half {half * 1e12:.3f} pF  w = l = {side:.2f} um ({mim(side, side) * 1e12:.3f} pF), "
          f"unit {2 * mim(side, side) * 1e12:.2f} pF")
    if FC_RATIO_MEASURED is not None:
        print(f"  fc25/fc expected {lift * ideal_ratio(4 * mim(side, side)):.4f}")

    # units of the drawn bank, less its own plate and wiring capacitance
    drawn_half = mim(side, side) - DRAWN_LOAD / 4
    unit_side = float(np.round(square_side(drawn_half / UNITS) * 100) / 100)
    drawn = 4 * UNITS * mim(unit_side, unit_side) + DRAWN_LOAD
    print(f"drawn half {UNITS} units of w = l = {unit_side:.2f} um, {drawn * 1e12:.3f} pF per side with its load, "
          f"{100 * (drawn / (4 * mim(side, side)) - 1):+.3f}% against the {side:.2f} um halves")

    # on-resistance against the bank on each node
    unit = 4 * mim(side, side) * CAP_SLOW
    error = RON_SLOW * unit * 2 * np.pi * SELECT_FREQ
    print(f"switch w={SWITCH_WIDTH:g}u: Ron {RON_SLOW:.0f} ohm at slow_cold, Ron Cbank w = {error:.4f} "
          f"per side (budget {RON_BUDGET})")
    print(f"  node 2 with two units in parallel: {RON_SLOW / 2:.0f} ohm on {2 * unit * 1e12:.1f} pF")

    # hold switch with the least leakage asleep
    (width, length), leak = min(HOLD_LEAK_FAST.items(), key=lambda item: item[1])
    print(f"hold switch w={width:g}u l={length:g}u: {leak * 1e9:.2f} nA at fast_hot, "
          f"{PLATES * leak * 1e9:.1f} nA from vcm for {PLATES} plates asleep")

    # open switches on each node
    for name, node, units in (("node 1", C1_PER_SIDE, 1), ("node 2", C2_PER_SIDE, 2)):
        share = units * COFF_NODE / node
        print(f"{name}: {units} open switch {units * COFF_NODE * 1e15:.1f} fF, {100 * share:.3f}% of C "
              f"(budget {100 * COFF_BUDGET:.1f}%)")


if __name__ == "__main__":
    main()
