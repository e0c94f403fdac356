"""Bias cell sizes"""

import numpy as np

# Device figures at typ and 27 C, read from dc sweeps of the kit's PSP models with 0.4 V on the
# drain. Specific currents are per square and taken where gm/Id falls to 0.618 of its peak.
N_UT = 0.031
ISPEC_P = 196e-9
ISPEC_N = 826e-9
AVT_N = 3.9e-3
AVT_P = 2.2e-3
RSH_RPPD = 260.0
RPPD_HEAD = 35e-6
RPPD_DW = 0.006e-6

# a 6u/10u PMOS in saturation near 0.7 uA, from an .ac run
GATE_CAP_6U10U = 0.39e-12
GM_DIODE = 7.7e-6

# start-up latch devices at the typ operating point (op run of the cell)
KEEPER_CURRENT = 0.27e-6
DETECTOR_CURRENT = 1.65e-6

INOM = 0.80e-6

# The trim centring lifts Inom above the devices' design current, so the codes where the corners
# land sit two from either end. The DAC at typ gives these currents (half of each in a copy of the
# diode, at code 0).
TRIM_LIFT = 1.104
RESISTOR_SWEEP = {249e-6: 0.800e-6, 234e-6: 0.858e-6, 228e-6: 0.8835e-6}
FIXED_UNITS = 31
BIT_UNITS = (2, 4, 8, 16, 32)
UNIT_LENGTH = 8e-6
UNIT_IC = 0.3
REFERENCE_K = 4
REFERENCE_IC = 0.32
REFERENCE_LENGTH = 2e-6
PAIR_WIDTH = 6.4e-6
PAIR_LENGTH = 16e-6
RPPD_WIDTH = 0.5e-6
COPY_RATIO = 2 / 5
SINK_RATIO = 1 / 8


def inversion_voltage(ic):
    """Normalised gate overdrive (VP - VS)/UT of the EKV model at inversion coefficient ic."""
    return 2 * np.log(np.exp(np.sqrt(ic)) - 1)


def gm_over_id(ic):
    return 2 / (1 + np.sqrt(1 + 4 * ic)) / N_UT


def rppd_length(resistance):
    squares = (resistance - 2 * RPPD_HEAD / RPPD_WIDTH) / RSH_RPPD
    return squares * (RPPD_WIDTH + RPPD_DW)


def main():
    unit_current = INOM / (2 * FIXED_UNITS)
    reference_current = FIXED_UNITS * unit_current

    # size the DAC unit
    print("DAC unit")
    unit_width = np.round(unit_current / (UNIT_IC * ISPEC_N) * UNIT_LENGTH / 0.1e-6) * 0.1e-6
    unit_ic = unit_current / (ISPEC_N * unit_width / UNIT_LENGTH)
    unit_gm_id = gm_over_id(unit_ic)
    unit_sigma = unit_gm_id * AVT_N / np.sqrt(unit_width * UNIT_LENGTH * 1e12)
    msb_sigma = 0.5 * np.sqrt(sum(BIT_UNITS)) * unit_sigma
    legs = " ".join(str(units) for units in BIT_UNITS)
    print(f"  unit current Inom/62 = {unit_current * 1e9:.1f} nA")
    print(f"  unit {unit_width * 1e6:.1f}u/{UNIT_LENGTH * 1e6:.0f}u at IC {unit_ic:.2f}, "
          f"gm/Id {unit_gm_id:.1f} /V")
    print(f"  unit sigma {unit_sigma * 100:.1f}%, DNL sigma at the MSB step {msb_sigma:.2f} LSB")
    print(f"  legs of {FIXED_UNITS} fixed and {legs} units")

    # size the reference pair and its resistor
    print("Beta multiplier")
    width = reference_current / (REFERENCE_IC * ISPEC_P) * REFERENCE_LENGTH
    delta = inversion_voltage(REFERENCE_IC) - inversion_voltage(REFERENCE_IC / REFERENCE_K)
    resistance = N_UT * delta / reference_current
    gm_r = gm_over_id(REFERENCE_IC / REFERENCE_K) * reference_current * resistance
    loop_gain = gm_over_id(REFERENCE_IC / REFERENCE_K) / (1 + gm_r) / gm_over_id(REFERENCE_IC)
    print(f"  Iref = 31 units = {reference_current * 1e6:.3f} uA, so Inom = 2 Iref")
    print(f"  xmp1 {width * 1e6:.1f}u/{REFERENCE_LENGTH * 1e6:.0f}u at IC {REFERENCE_IC}, "
          f"xmp2 {REFERENCE_K} units")
    print(f"  I R = n UT {delta:.2f} = {N_UT * delta * 1e3:.1f} mV, "
          f"R = {resistance / 1e3:.0f} kOhm")
    print(f"  rppd {RPPD_WIDTH * 1e6:.1f}u wide and {rppd_length(resistance) * 1e6:.0f}u long")
    lengths = sorted(RESISTOR_SWEEP)
    currents = [RESISTOR_SWEEP[length] for length in lengths]
    lifted = float(np.interp(-TRIM_LIFT * INOM, [-current for current in currents], lengths))
    print(f"  Inom {TRIM_LIFT:.3f} times {INOM * 1e6:.2f} uA for the trim centring: "
          f"{lifted * 1e6:.0f}u from the typ DAC sweep, and the cell carries 228u")
    print(f"  gm R of xmp2 {gm_r:.2f}, loop gain {loop_gain:.2f}")

    # size the NMOS pair for the spread of Iref
    print("NMOS pair")
    pair_ic = reference_current / (ISPEC_N * PAIR_WIDTH / PAIR_LENGTH)
    pair_area = PAIR_WIDTH * PAIR_LENGTH * 1e12
    pair_sigma = gm_over_id(pair_ic) * AVT_N * np.sqrt(2 / pair_area)
    copy_sigma = gm_over_id(REFERENCE_IC) * AVT_P * np.sqrt(2 / (width * REFERENCE_LENGTH * 1e12))
    print(f"  {PAIR_WIDTH * 1e6:.1f}u/{PAIR_LENGTH * 1e6:.0f}u each, mirror sigma "
          f"{pair_sigma * 100:.1f}%, which the loop doubles in Iref")
    print(f"  xmp3 against xmp1: {copy_sigma * 100:.1f}% sigma in the DAC's copy of Iref")

    # check the settling of vbp
    print("Output")
    for name, load in (("1.5 pF", 1.5e-12), ("five otas, 7 pF", 7.0e-12), ("14 pF", 14e-12)):
        tau = (load + GATE_CAP_6U10U) / GM_DIODE
        print(f"  vbp with {name}: tau {tau * 1e6:.2f} us, "
              f"2% from a 50% error in {tau * np.log(25) * 1e6:.1f} us")

    # set the slew boost threshold
    print("Slew boost")
    threshold = SINK_RATIO * reference_current / COPY_RATIO
    code0 = 0.5 * INOM
    print(f"  copy {COPY_RATIO:.2f} of the diode against Iref/8: "
          f"off above {threshold * 1e6:.3f} uA in the diode")
    print(f"  code 0 carries {code0 * 1e6:.2f} uA, {code0 / threshold:.1f} times the threshold "
          "before the sink's DIBL (2.6 times at fast_hot)")

    # check the start-up latch at power-on
    print("Start-up")
    coupling = 54e-15
    node = 10e-15
    print(f"  xcq {coupling * 1e15:.0f} fF against about {node * 1e15:.0f} fF on startq: "
          f"startq rises to {coupling / (coupling + node):.2f} of vdd with the supply")
    print(f"  xdet {DETECTOR_CURRENT * 1e6:.2f} uA on the running ncas against the keeper's "
          f"{KEEPER_CURRENT * 1e6:.2f} uA: {DETECTOR_CURRENT / KEEPER_CURRENT:.1f} times")


if __name__ == "__main__":
    main()
