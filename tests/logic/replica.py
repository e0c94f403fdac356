"""Replica integrator and comparator model"""

from sequence import RAMP_CLOCKS

CLOCK_PERIOD = 1e-6
CREP = 10e-12
RAMP_INPUT = 20e-3
THRESHOLD = 0.144
X_NOMINAL = 1.0

# Model a replica offset of a tenth of the ramp input, so that a chop one clock off halfway moves
# the ramp by 2.5%, more than half a code step at every code.
OFFSET = 2e-3


def transconductance(code):
    """Gm of a degenerated pair against code, in units of its value at x = 1."""
    x = X_NOMINAL * (0.5 + code / 31)
    return 2 * x / (1 + x)


class Replica:
    """Replica ramp and StrongARM decision for one die whose target code is `target`.

    The die's Gm scale puts the rounding point halfway between `target` and `target + 1`, so every
    code above the target ramps past the preload by the strobe and every code at or below it stays
    short of it.
    """

    def __init__(self, target, offset=OFFSET):
        self.target = target
        self.offset = offset
        rounding_gm = transconductance(target + 0.5)
        self.gm_scale = THRESHOLD * CREP / (2 * rounding_gm * RAMP_INPUT * RAMP_CLOCKS * CLOCK_PERIOD)
        self.power_up()

    def power_up(self):
        self.level = None
        self.previous_strobe = 0
        self.strobes = 0

    def ramp_per_clock(self, code, chop):
        sign = 1 if chop == 0 else -1
        gm = self.gm_scale * transconductance(code)
        return 2 * gm * (RAMP_INPUT + sign * self.offset) * CLOCK_PERIOD / CREP

    def clock(self, code, rep_rst, chop, strobe, powered):
        """Advance one clock period with the given logic levels (None for unknown).

        Returns the comparator's decision when the strobe rises in this period: 1, 0, or None
        when the ramp is undefined. Returns False when there is no strobe edge.
        """
        decision = False
        if strobe is None:
            decision = None
        elif strobe == 1 and self.previous_strobe == 0:
            self.strobes += 1
            if self.level is None or not powered:
                decision = None
            else:
                decision = int(self.level > 0)
        self.previous_strobe = strobe

        # integrate this period
        if not powered or rep_rst is None:
            self.level = None
        elif rep_rst == 1:
            self.level = -THRESHOLD
        elif self.level is not None:
            if code is None or chop is None:
                self.level = None
            else:
                self.level += self.ramp_per_clock(code, chop)
        return decision
