# Wake of the drawn bias

## What failed

With the extracted `bias` in the filter (the `layout` key of `bias` set locally in
`signoff/narif.toml`), the `startup` bench settles later after the wake edge than with the
schematic. The schematic here is `cells/bias.spice` as drawn, without its estimated wire loads.

| corner | `settle_wake_us`, drawn / schematic | `out_settle_wake_us`, drawn / schematic | `settle_us`, drawn / schematic |
|---|---|---|---|
| typ | 3.35 / 2.01 | 13.66 / 12.99 | 4.94 / 4.76 |
| slow_cold | 4.58 / 3.49 | 17.53 / 16.43 | 6.35 / 5.64 |
| fast_hot | 3.44 / 3.05 | 10.09 / 9.98 | 3.71 / 4.19 |

Every row of `startup` still holds (20 us and 25 us), and at fast_hot the supply ramp of 1 us
even settles sooner. The `wake` bench at typ moves by about 1 us too and holds its rows
(`signoff sim signoff/narif.toml wake --corner typ`).

| `wake` at typ | drawn | schematic |
|---|---|---|
| `settle_us` | 15.03 us | 14.07 us |
| `settle_asleep_us` | 14.93 us | 14.07 us |
| `settle25_us` | 47.25 us | 46.39 us |
| `sleep_entry_ns` | 3.64 ns | 3.50 ns |

In `startup` at typ, the observed tail current reaches 92% of its final value 0.5 us after the wake
edge with the schematic, and 30% with the drawn cell.

## Cause

The slew boost turns on and off by comparing a 2/5 copy of the output diode with a sink of Iref/8
(about 55 nA) on node `sense`. On the schematic that node carries only the junctions and overlaps of
five small devices, and the extraction adds 19 fF of wiring, so it falls about four times slower
after the wake edge.
The boost then starts late and stops at a current away from the final one, and `vbp` covers the
rest through the diode's gm alone. A bias cell on its own with 7 pF on `vbp` and code 11 (scratch
run at typ) shows it. The boost stops at 82% of the final current on the schematic and at 129%
with the extracted cell.

Runs of the schematic with subsets of the capacitors of an earlier extraction show that no one group
of nets carries the effect. At typ, `settle_wake_us` reads 3.29 us with all of them, 3.52 us with those of the start-up
and boost nodes, 3.88 us with those of the loop and 2.30 us with those of the DAC. The wake time
of the schematic is therefore a fortunate timing of the boost rather than a margin.

## Fix

Moving the boost and latch devices next to the loop rows brought `sense` from 38 fF to 19 fF of
wiring and left the wake times within 0.15 us of the earlier layout. Less wiring cannot make the
timing robust. This is open. It needs a boost whose sense node is faster, for example a larger
sense current, at the cost of supply current and gate load on `vbp`.
