# Wrong decision of the first drawn comparator at fast_hot

## What failed

The first layout of `strongarm` passed DRC and LVS, but `strongarm_tdec` on the extracted cell
found no output edge at fast_hot for +1 mV at every input level from 0.35 to 0.45 V, because the
comparator kept the opposite decision. The same bench on the schematic resolved every case in
14.2 ns, and the extracted cell resolved -1 mV in 25 to 26 ns.

## Cause

The routing was not symmetric, so the extracted cell carried a systematic offset of more than
1 mV at fast_hot. The script ordered the tracks of each channel by net name, so `pp` ran beside
`clkb` and `pn` did not. The `pp` track reached the outer units of the input pair at both ends of
the row, while the `pn` track reached only the inner ones. The switch `xeq_pp` sent `pn` down into
another channel, and the only `tail` spine ran on one side, over an input unit.

| capacitance | `pp` side | `pn` side |
|---|---|---|
| to `clkb` | 2.22 fF | 0.74 fF |
| to `vdd` | 1.43 fF | 4.12 fF |
| `inp`/`inn` to `tail` | 4.42 fF | 1.50 fF |

## Fix

The tracks of the two busiest channels were ordered by hand, with `clkb` kept off the pair nets,
and both nets of every pair were given tracks of equal reach. `xeq_pp` takes its gate from below,
so both of its channel terminals face the latch channel, and `tail` has a spine on each side.
`signoff run signoff/strongarm.toml` then resolved every case at every corner (29.4 ns at
fast_hot). The offset that was left is the subject of the note Systematic offset of the drawn
comparator.
