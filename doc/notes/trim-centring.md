# Trim centring

## What was seen

The trim spent 26 of its 31 steps between fast_hot (code 4) and slow_cold (code 30). On slow
transistors at 1.14 V and 70 C with wcs passives, a legal point that none of the three corners
reaches, the search kept every bit, and ff with wcs passives at 70 C did the same. The hot end of
the trim then had no code to spare.

## Cause

Gm follows x/(1 + x) with x proportional to the bias current, and the resistor's +170 ppm/K adds to
the wcs corners of the resistor and the MIM, so the hot wcs points need about 1.22 times the typical
Gm. The nominal current had been set for Gm's target near the middle code, so the two ends of the
trim were not balanced about the corners that need them.

## Fix

The bias resistor (`xres` in `cells/bias.spice`) went from 249u to 228u, which lifts Inom from
0.80 uA to 0.88 uA at typ. The first step was 7% (234u), as planned. The resized C1 and C2 for Q
then lowered the corner by about 1.5% at a given code, so ff with wcs passives landed at code 29
with its decision point at 29.6, and the lift went to 10% to keep the hot end two codes clear.

| run | 249u, 144 mV | 234u, 144 mV | 234u, 141.8 mV | 228u, 143.9 mV, resized C1 and C2 |
|---|---|---|---|---|
| typ | 14, 102.1 kHz | 12, 102.08 kHz | 11, 100.37 kHz | 11, 100.13 kHz |
| slow_cold | 30, 100.8 kHz | 27, 100.87 kHz | 25, 99.06 kHz | 26, 99.45 kHz |
| fast_hot | 4, 102.0 kHz | 3, 102.96 kHz | 2, 99.91 kHz | 2, 99.93 kHz |
| fast_hot_low (ff, 1.14 V, 70 C, bcs) | | | | 2, 99.21 kHz |
| slow_cold at 70 C | 31, 100.6 kHz (`.ac` search) | 29, 101.53 kHz | | 28, 100.15 kHz |
| ff_wcs | 31 (`.ac` search) | 30, 103.28 kHz | | 29, 101.82 kHz |
| ss_bcs (ss, 1.14 V, 0 C, bcs) | | | | 2, 99.23 kHz |

Each entry is the code and the corner that `cal` finds at the run's bias resistor and `cal_th`.
The runs are `signoff sim benches/blocks/blocks.toml cal_residue --corner CORNER --samples 0 -j 1`,
the copy of `cal` that also prints the strobe residues, except slow_cold at 70 C, which is
`signoff sim signoff/narif.toml cal --corner slow_cold --at temp=70 --samples 0 -j 1`. The first
column repeats the README's results and the figures of the design review. The first three columns
are on the earlier C1 and C2.

The decision points, read from the residues of the last two bits, sit at code 2.37 at ss_bcs,
2.54 at fast_hot, 2.77 at fast_hot_low, 11.57 at typ, 26.49 at slow_cold and 29.61 at ff_wcs. The
two ends keep 0.37 and 0.39 of a code, about 1.1% and 0.3% of Gm, before a corner would land at 1
or 30. The
DAC's span of 0.72 to 1.23 of Gm holds the corners with two codes spare at each end, but with little
more, and a larger span would need a new DAC.

The project's rows `cal_code`, `fc_hot_wcs` and `cal_code_hot_wcs` hold the codes 2 to 29 at every
corner and at slow_cold with 70 C, and the corner there.
