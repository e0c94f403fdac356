# Systematic offset of the drawn comparator

## What failed

Once the first repair made every decision right, the extracted `strongarm` still had a systematic
offset of 0.60 mV at typ, 0.90 mV at fast_hot and 0.53 mV at slow_cold, against 0.00 mV for the
schematic. That is as large as the random offset sigma of the schematic (0.53 to 0.62 mV, see the
note Comparator nodes in the held state).

## Cause

The wiring still loaded the two sides differently, and the comparator is very sensitive to it.
Replacing every extracted capacitor by the mean of itself and its mirror image brought the offset
to 0.00 mV, so the devices were not the cause. Doing the same for one pair of capacitors at a time
gave the sensitivities below, at typ.

| imbalance | offset per fF |
|---|---|
| `pp` or `pn` to `vdd` and `vss` | about 1.5 mV |
| `clkb` to `pp`/`pn` or to `xn`/`xp` | about 3 mV |
| `tail` to `xn`/`xp` | about 2 mV |

So a tenth of a femtofarad matters. Any net that crosses the axis on one track per net cannot be
a mirror image of its partner, and a net such as `clkb` that passes beside one side only couples to
it alone.

## Fix

The routing is now drawn as mirror images. A pair whose nets each stay on one side shares one
track, split at the axis. A pair that must cross the axis (`xn`/`xp` at the latch, `pp`/`pn` and
`inp`/`inn` at the input pair) takes two tracks that swap at the axis. The clock inverter is drawn
as two mirrored halves, so `clk` and `clkb` reach the axis from both sides. Each step was
measured with `strongarm_offset.sp` on the extracted cell without mismatch
(`signoff sim signoff/strongarm.toml strongarm_offset --corner CORNER` with that bench added for the
run).

| layout | typ | fast_hot | slow_cold |
|---|---|---|---|
| tracks ordered by hand, equal reach per pair | 0.60 mV | 0.90 mV | 0.53 mV |
| split and twisted tracks, clock inverter in halves, `clkb` spine on the axis | 0.32 mV | 0.30 mV | 0.29 mV |
| a free track on each side of every crossing | 0.12 mV | 0.11 mV | 0.12 mV |
| crossings on Metal2 and Metal4, `clkb` kept off them | 0.035 mV | 0.11 mV | 0.00 mV |

The crossing was the last asymmetric part. At first one net climbed on Metal3 at the axis and the
other passed under it on Metal2, so the net on Metal3 was nearer to the next track. Beside `tail`
this gave one side 0.09 fF more, and exchanging the two nets moved the offset from +0.17 mV to
-0.15 mV at typ. Now both nets leave Metal3 at equal distances from the axis, one crosses on Metal2
and the other on Metal4 in the same shape. A Metal4 line that passes 0.4 um from the end of the
Metal4 crossing still couples to one net only, so `clkb` climbs the axis only to the bottom of the
latch channel and reaches the tail switch by two spines 4 um from the axis.
