"""Planned calibration sequence"""

from dataclasses import dataclass

# take the clocks of the search from Narif architecture, Trim and calibration
SETTLE_CLOCKS = 8
PRELOAD_CLOCKS = 2
RAMP_CLOCKS = 8
CHOP_AFTER = 4
STROBE_CLOCKS = 1
BITS = 5
FIRST_CODE = 0b10000

BIT_CLOCKS = PRELOAD_CLOCKS + RAMP_CLOCKS + STROBE_CLOCKS
SEARCH_CLOCKS = SETTLE_CLOCKS + BITS * BIT_CLOCKS


@dataclass(frozen=True)
class Planned:
    """Outputs planned for the clock period after a rising edge of clk."""

    code: int
    cal_done: int
    rep_rst: int
    strobe: int
    chop_half: int | None
    bit: int | None


def planned(clock, target):
    """Planned outputs after rising edge `clock` counted from the release of rst_n (0 before the first)."""
    if clock < 0:
        raise ValueError("clock counts from 0")
    if not 0 <= target < 2**BITS:
        raise ValueError(f"target {target} is not a {BITS}-bit code")

    # settle
    if clock < SETTLE_CLOCKS:
        return Planned(FIRST_CODE, 0, 0, 0, None, None)

    # hold the code
    if clock >= SEARCH_CLOCKS:
        return Planned(target, 1, 0, 0, None, None)

    # try one bit: preload, ramp with the chop halfway, strobe
    trial, step = divmod(clock - SETTLE_CLOCKS, BIT_CLOCKS)
    bit = BITS - 1 - trial
    code = (target >> (bit + 1) << (bit + 1)) | (1 << bit)
    ramp_step = step - PRELOAD_CLOCKS
    rep_rst = int(step < PRELOAD_CLOCKS)
    strobe = int(ramp_step >= RAMP_CLOCKS)
    if ramp_step < 0:
        chop_half = None
    elif ramp_step < CHOP_AFTER:
        chop_half = 0
    else:
        chop_half = 1
    return Planned(code, 0, rep_rst, strobe, chop_half, bit)
