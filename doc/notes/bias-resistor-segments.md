# Reference resistor in segments

## What failed

The reference resistor is drawn as four straight segments, because a bent resistor that no PCell
drew simulates too high. Split in the schematic into four segments of 57 um, the total 228 um, the
DAC current fell by 0.4% at typ (`bias_dnl` on the schematic: 0.4392 uA at code 0 against 0.4410
uA with one 228 um line).

## Cause

The kit's rppd model adds a head resistance of 35 ohm um over w at each end of every segment. Three
more segments add six heads, 420 ohm, to 119 kohm.

## Fix

Each segment is 56.8 um. The same run then gives 0.4409 uA at code 0 and 1.3193 uA at code 31,
against 0.4410 uA and 1.3195 uA with one line. LVS merges the segments into one resistor and does not
compare its length.
