"""Replica capacitor sizes"""

import numpy as np
from scipy.optimize import brentq

AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18

CREP_PER_SIDE = 10e-12
GROUNDED_PER_SIDE = 0.5e-12
PARASITIC_PER_SIDE = 0.35e-12


def mim(width, length):
    return AREA_F_PER_UM2 * width * length + 2 * EDGE_F_PER_UM * (width + length)


def square_side(capacitance):
    return brentq(lambda side: mim(side, side) - capacitance, 1.0, 500.0)


def main():
    # estimate what the plates carry besides MIM
    print(f"Crep per side {CREP_PER_SIDE * 1e12:.2f} pF, parasitics {PARASITIC_PER_SIDE * 1e12:.2f} pF")

    # split the floating part in two halves with plates swapped
    floating = (CREP_PER_SIDE - GROUNDED_PER_SIDE - PARASITIC_PER_SIDE) / 2
    half = floating / 2
    for name, value in (("floating half", half), ("grounded", GROUNDED_PER_SIDE)):
        side = np.round(square_side(value) * 20) / 20
        print(f"{name:14s} {value * 1e12:6.3f} pF  w = l = {side:.2f} um  ({mim(side, side) * 1e12:.3f} pF)")


if __name__ == "__main__":
    main()
