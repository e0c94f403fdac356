"""Biquad capacitor sizes"""

import numpy as np
from scipy.optimize import brentq

AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

# per side at the target, Q = sqrt(C1/C2)
C1_PER_SIDE = 10e-12
C2_PER_SIDE = 20e-12
Q_TARGET = 1 / np.sqrt(2)

# ota terminals and wiring on each node, and the ADC driver on node 2
PARASITIC_NODE1 = 0.527e-12
PARASITIC_NODE2 = 0.267e-12
ADC_LOAD = 0.25e-12

# Q fitted to the calibrated .ac (cal, codes 14, 30 and 4) with C1 = 10 pF and C2 = 20 pF
Q_MEASURED = {"typ": 0.7177, "slow_cold": 0.7149, "fast_hot": 0.7210}

# node 2's grounded MIM for its common-mode loop, and three times that on node 1
GROUNDED_SIDE_NODE2 = 25.75
GROUNDED_RATIO_NODE1 = 3


def mim(width, length):
    return AREA_F_PER_UM2 * width * length + 2 * EDGE_F_PER_UM * (width + length)


def square_side(capacitance):
    return brentq(lambda side: mim(side, side) - capacitance, 1.0, 500.0)


def rounded(side):
    return float(np.round(side * 20) / 20)


def main():
    # scale the ratio so the corners' centre lands on Butterworth
    centre = (max(Q_MEASURED.values()) + min(Q_MEASURED.values())) / 2
    ratio = Q_TARGET / centre
    c1 = C1_PER_SIDE * ratio
    c2 = C2_PER_SIDE / ratio
    print(f"measured Q {centre:.4f} at the centre of the corners, C1/C2 scaled by {ratio ** 2:.4f}")
    print(f"C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF per side, C1 C2 unchanged")
    for corner, q in Q_MEASURED.items():
        print(f"  {corner:9s} Q expected {q * ratio:.4f} ({100 * (q * ratio / Q_TARGET - 1):+.2f}%)")

    # grounded MIMs of the common-mode loops
    grounded2 = mim(GROUNDED_SIDE_NODE2, GROUNDED_SIDE_NODE2)
    grounded1 = GROUNDED_RATIO_NODE1 * grounded2
    side1 = rounded(square_side(grounded1))
    print(f"grounded node 1 w = l = {side1:.2f} um ({mim(side1, side1) * 1e12:.3f} pF), "
          f"node 2 w = l = {GROUNDED_SIDE_NODE2:.2f} um ({grounded2 * 1e12:.3f} pF)")

    # floating capacitors, two halves with plates swapped, counted twice per side
    nodes = (
        ("node 1", c1, mim(side1, side1) + PARASITIC_NODE1),
        ("node 2", c2, grounded2 + PARASITIC_NODE2 + ADC_LOAD),
    )
    for name, total, fixed in nodes:
        half = (total - fixed) / 4
        side = rounded(square_side(half))
        built = 4 * mim(side, side) + fixed
        print(f"{name} floating half {half * 1e12:.3f} pF  w = l = {side:.2f} um, "
              f"node {built * 1e12:.3f} pF per side")


if __name__ == "__main__":
    main()
