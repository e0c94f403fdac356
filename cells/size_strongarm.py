"""StrongARM comparator sizes"""

import numpy as np
from scipy.optimize import brentq

# Kit mismatch, sigma of delvto times sqrt(W L) in V um
AVT_P = 2.2e-3
AVT_N = 3.9e-3

# Kit figures, from benches/blocks/device_points.sp at typ
COX = 12e-15                # F/um2
TAIL_CURRENT = 7.0e-6       # A, tail switch at full gate drive
GM_OVER_ID = 16.7           # 1/V, input device at half the tail current
VT_P = 0.40                 # V
EDGE_C_PER_UM = 1.0e-15     # F/um, overlap and source junction of an off PMOS, estimate

# Replica
RAMP = 0.142                # V, differential ramp at the decision
C_SIDE = 9.5e-12            # F, Crep per side
C_COMMON = 0.6e-12          # F, grounded capacitance per side that takes a common-mode kick
BUDGET_3SIGMA = 0.007       # share of fc for the comparator at 3 sigma


def pair_sigma(area_um2, avt):
    return np.sqrt(2) * avt / np.sqrt(area_um2)


def main():
    print("Input pair")
    area = 40.0
    sigma_in = pair_sigma(area, AVT_P)
    print(f"  {area:.0f} um2 each: pair sigma {sigma_in * 1e3:.2f} mV, "
          f"{300 * sigma_in / RAMP:.2f}% of fc at 3 sigma")
    needed = brentq(lambda a: 3 * pair_sigma(a, AVT_P) / RAMP - BUDGET_3SIGMA, 1, 1e4)
    print(f"  {needed:.0f} um2 each would hold the pair alone to {100 * BUDGET_3SIGMA:.1f}%")
    width, length = 20.0, 2.0
    print(f"  W/L = {width:.0f}u/{length:.0f}u, width over length {width / length:.0f}, "
          f"gm/Id {GM_OVER_ID:.1f} at {TAIL_CURRENT / 2 * 1e6:.1f} uA")

    # The latch offset divides by the gain that the pair builds before the latch engages
    print("Latch")
    gain = GM_OVER_ID * VT_P
    for name, w, l, avt in (("PMOS", 3.0, 0.5, AVT_P), ("NMOS", 4.0, 1.0, AVT_N)):
        sigma = pair_sigma(w * l, avt)
        print(f"  {name} {w:.0f}u/{l}u: {sigma * 1e3:.2f} mV, over a gain of {gain:.1f} "
              f"about {sigma / gain * 1e3:.2f} mV at the input")

    print("Tail and kickback")
    c_gate = COX * area * 2 / 3
    charge = c_gate * 0.4
    print(f"  gate capacitance in inversion {c_gate * 1e15:.0f} fF per side")
    print(f"  channel charge for a 0.4 V tail rise {charge * 1e15:.0f} fC per side")
    print(f"  common-mode kick on {C_COMMON * 1e12:.1f} pF: {charge / C_COMMON * 1e3:.0f} mV")
    print(f"  the same charge differentially on {C_SIDE * 1e12:.1f} pF: "
          f"{charge / C_SIDE * 1e3:.1f} mV, so a 1% mismatch costs {charge / C_SIDE * 1e4:.0f} uV")
    rise = 2 * c_gate * 0.4 / TAIL_CURRENT
    print(f"  tail rise under {rise * 1e9:.0f} ns at {TAIL_CURRENT * 1e6:.0f} uA, "
          f"against 1 us for a decision")

    # The tail starts from vss, so it first charges the off pair's overlap and junctions
    print("Tail reset")
    c_tail_off = 2 * width * EDGE_C_PER_UM + 2e-15
    lead = c_tail_off * (0.45 + VT_P) / TAIL_CURRENT
    print(f"  about {c_tail_off * 1e15:.0f} fF on the tail before the pair turns on, "
          f"{lead * 1e9:.1f} ns more per decision")

    # pp and pn dip below vss at the strobe, where their resets conduct in weak inversion
    print("pp and pn resets")
    for w, l in ((0.15, 0.13), (0.15, 4.0)):
        sigma = AVT_N / np.sqrt(w * l)
        charge = COX * w * l * (1.2 - 0.45) / 2
        print(f"  {w}u/{l}u: W/L {w / l:.3f}, threshold sigma {sigma * 1e3:.1f} mV, "
              f"{charge * 1e15:.2f} fC onto each node at release")


if __name__ == "__main__":
    main()
