# Sleep entry from a logic level

## What failed

Each transconductor sensed sleep from `vbp`. A detector device copied bias current onto `detect`
while `vbp` was low, and once `bias_en` fell only the leakage of an off NMOS pulled `detect` down.
In `wake` at typ, `asleep` of the output integrator was still at 65 uV 5 us after `bias_en` fell at
70 us, and reached about 0.35 V only as wake returned at 80 us. The filter outputs then jumped to
about 0.5 V at 81 us. At slow_cold the leakage is far smaller, and the sizing script put the entry
near 290 us. While `detect` crossed mid-rail, the inverters on it conducted.

## Cause

The sleep pins were timed by the leakage of one device, which moves by five orders of magnitude
over the corners. Nothing in the cell drove `detect` down.

## Fix

The cell has a port `en` (high = awake) just before `vdd`, and the inverter that makes `asleep` takes
its gate from it. `xdetect`, `xdetect_pull` and their wire load are gone. The biquad passes its own
`en` to all four transconductors, and the top ties it to `bias_en_g`, the same buffered level that
enables the bias. The replica transconductor takes the replica's `en` (`cal_en_g`), which also
switches `vbp_rep` between `vbp` and `vdd` in `repsw`. The bias line and the pins therefore agree in
every state:

| state | `bias_en` | `cal_en` | `vbp` | filter pins | `vbp_rep` | replica pins |
|---|---|---|---|---|---|---|
| calibrating | 1 | 1 | bias | open | `vbp` | open |
| held, awake | 1 | 0 | bias | open | `vdd` | closed |
| asleep | 0 | 0 | `vdd` | closed | `vdd` | closed |

The logic never sets `cal_en` without `bias_en`. An operating point of the whole circuit at typ in the
held state, awake and asleep, confirmed the table: asleep, `vbp` and `vbp_rep` sit at 1.2000 V, every
`asleep` line at 1.2000 V and the folding nodes at vss.

At wake the pins now open with the enable edge, about 0.3 us before the bias loop has brought `vbp`
down. The nodes hold their rail levels on their own capacitance for that time.

## Runs

`wake` records `bias_en` and `asleep` of `xnarif.xbq.xg2` in its calibrating run, and
`sleep_entry_ns` is the time from the last fall of `bias_en` through half the supply to `asleep`
within 10% of `vdd`. The figure is printed in ns because sign-off takes a value a thousand times
below its limit for a unit slip, and the limit is 1 us.

All runs are on the schematic, made with `signoff sim signoff/narif.toml wake --corner CORNER -j 1`.
The first three rows are the cell with `en` alone, the last three the cell with the `vrefn`
self-cascode of the note Cascode headroom at code 31 as well.

| cell | corner | `sleep_entry_ns` | `settle_calibrated_us` | `settle_asleep_us` | `settle_us` |
|---|---|---|---|---|---|
| `en` only | typ | 0.71 | 12.40 | 12.82 | 12.82 |
| `en` only | slow_cold | 1.03 | 13.01 | 13.73 | 13.73 |
| `en` only | fast_hot | 0.52 | 11.96 | 12.21 | 12.21 |
| with `vrefn` change | typ | 0.73 | 12.53 | 12.99 | 12.99 |
| with `vrefn` change | slow_cold | 1.05 | 13.12 | 13.73 | 13.73 |
| with `vrefn` change | fast_hot | 0.53 | 12.14 | 12.37 | 12.37 |
