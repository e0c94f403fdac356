# Calibration aim

## How the aim is set

For each bit the search preloads Crep to the difference of the `cal_th` and `vcm` pins, ramps it
with `cal_in` for 8 clocks, and clears the bit when the comparator sees the ramp past the preload.
The code therefore lands on the last code whose ramp stays below an effective threshold, and the
corner that belongs to that threshold is the decision point. The search truncates, so the corner
lands between the decision point and one code step below it. The decision point is set half of the
coarsest step above 100 kHz so that the search rounds there.

The effective threshold is not `cal_th - vcm` alone. Three terms move it, and the filter's corner is
not exactly what the replica's ramp predicts:

| term | sign | size at the decision |
|---|---|---|
| preload pulled by the ota's common-mode loop (pins against the sources) | threshold up | +1.1 mV at slow_cold to +3.9 mV at ff_wcs |
| preload switch drop (plates against the pins) | threshold down | 1.25 mV at slow_cold, 0.04 to 0.21 mV elsewhere |
| chop at mid-ramp | threshold down | 1.09 to 1.27 mV |
| filter corner per mV of threshold | | 0.6976 to 0.701 kHz/mV |

`cal_th` is now 143.9 mV above vcm, where it was 144 mV with the C1 and C2 of before. The value is
the one that puts fast_hot's decision point at 101.5 kHz, half of its 3.0% step above 100 kHz, with
every term above included as the whole circuit produces it.

## Strobe residues at typ

The residue is capp - capn at the rising edge of `strobe` before the kit's buffer, so before the
comparator fires. A positive residue is a ramp past the preload and clears the bit.

| bit | code tested | residue | decision |
|---|---|---|---|
| 4 | 16 | +9.81 mV | cleared |
| 3 | 8 | -8.98 mV | kept |
| 2 | 12 | +1.03 mV | cleared |
| 1 | 10 | -3.84 mV | kept |
| 0 | 11 | -1.37 mV | kept |

The search lands at code 11 with 100.13 kHz. The residues of codes 11 and 12 put the decision point
at code 11.57, or 101.08 kHz. The preload sat 145.46 to 145.78 mV below zero against the 143.9 mV of
the sources, 0.21 to 0.25 mV short of the pins, and each chop moved the plates 1.06 to 1.27 mV
toward the threshold from 69 to 78 mV below it.

Run: `signoff sim benches/blocks/blocks.toml cal_residue --corner typ --samples 0 -j 1`, on the
drawn transconductor, with the bias resistor at 228u and `cal_th` at 143.9 mV.

## Decision points at the corners

| run | code | fc | decision point | its corner |
|---|---|---|---|---|
| typ | 11 | 100.13 kHz | 11.57 | 101.08 kHz |
| slow_cold | 26 | 99.45 kHz | 26.49 | 99.88 kHz |
| fast_hot | 2 | 99.93 kHz | 2.54 | 101.5 kHz |
| fast_hot_low | 2 | 99.21 kHz | 2.77 | 101.4 kHz |
| ss_bcs | 2 | 99.23 kHz | 2.37 | 100.3 kHz |
| ff_wcs | 29 | 101.82 kHz | 29.61 | 102.27 kHz |

Each decision point is interpolated between the residues of the two neighbouring codes, and its
corner is the landed corner scaled by the residue at the landed code, since the ramp and the corner
both follow Gm. The runs are the same command as above at each corner. The held filter's `.ac`
corner at fast_hot is 96.66, 99.93, 102.97 and 105.95 kHz at codes 1 to 4 (`signoff sim
benches/blocks/blocks.toml fc_codes --corner fast_hot --at first=1 --samples 0 -j 1`), so the step
is 3.0% from code 2 to 3, where fast_hot lands, and 3.4% from code 1 to 2. That is less than the
3.75% that the plan estimated, and half of the landing step, about 1.55%, is the rounding offset.

## Over mismatch

Ten fixed-seed samples at typ land at codes 10 to 13 with 98.65 to 100.86 kHz, and ten at fast_hot
at codes 2 and 3 with 98.18 to 100.84 kHz, so both stay within 3% of 100 kHz. The runs are `signoff
sim signoff/narif.toml cal --corner typ --samples 10 -j 3 --at temp=27` and the same at fast_hot
with `--at temp=70`, both before the bank's hold switches were redrawn at minimum length.

## What was removed and what stays

The chop's charge is Crep's voltage at mid-ramp times the capacitance on the ota side of the
crossbar, about 75 fF per side with the extracted cell. At the decision Crep sits near half the
threshold at every corner, so the step is 0.75% to 0.87% of the ramp everywhere, and `cal_th` takes
it with its sign. Parking the chop, so that no charge moves, was not built in this pass.

Crep's parasitics were not changed. The filter's corner per mV of effective threshold agrees within
0.25% over the typ, slow_cold, fast_hot, fast_hot_low and ff_wcs runs above, so what Crep does not
copy of the nodes' parasitics and excess phase is a constant factor, and it sits in `cal_th` with
the rest.

What stays is the preload's pull, which follows the code and the corner. The replica ota's
common-mode loop sinks current through the closed output chopper and the preload switches into the
`vcm` and `cal_th` pins during `rep_rst`. Their 10 kOhm and 1 kOhm source impedances turn it into a
larger preload, up to 3.9 mV at ff_wcs, code 29, and at slow_cold the preload switch on the 0.54 V
plate drops 1.25 mV the other way. This spreads the decision points from 99.88 kHz (slow_cold) to
102.27 kHz (ff_wcs), and the design note "Replica preload pulled by the ota's common-mode loop"
keeps the repair that opens the output chopper during `rep_rst`.
