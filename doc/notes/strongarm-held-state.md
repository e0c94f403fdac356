# Comparator nodes in the held state

## What failed

While clk is low the comparator's `tail`, `pp` and `pn` had no reset, and the SR latch's stack
nodes `q_m` and `qb_m` were left to leakage whenever the lower NMOS of their NAND was off. At
slow_cold these nodes moved by 57 to 720 mV for 1 pA (`strongarm_held`), and the whole circuit
found no operating point once calibration was done (see `chip-slow-cold-op.md`).

The first repair reset `pp` and `pn` to vss through minimum NMOS switches (0.15u/0.13u) on clkb,
beside the switch that already shorts them together. Every node was then defined, but the offset
grew at fast_hot:

| `pp`, `pn` reset | offset sigma, fast_hot | samples |
|---|---|---|
| none (previous cell) | 0.72 mV | 20 |
| none, with the tail reset alone | 0.72 mV | 12 |
| 0.15u/0.13u | 1.11 mV | 12 |
| 0.15u/1u | 0.92 mV | 12 |
| 0.15u/4u | 0.62 mV | 20 |
| 0.15u/10u | 0.66 mV | 20 |

## Cause

With `pp` and `pn` starting from vss, the strobe pulls them below vss through the input pair's
channel charge, to about -0.25 V at fast_hot with the minimum resets. The resets' gates are at vss
by then, so they conduct from their sources in weak inversion. A minimum device carries about
28 mV of threshold mismatch, so that current differs between the two sides by tens of percent and
acts as an offset. The tail reset alone left the offset as it was, because it acts on the common
mode.

## Fix

The `pp` and `pn` resets are 0.15u/4u. Their W/L is 31 times smaller than a minimum device's and
their threshold mismatch is about 5 mV. Their own channel charge deepens the dip to about -0.4 V,
yet the current that flows in it stays small and matched. Once clk falls they bring `pp` and `pn`
back to within 0.4 mV of vss in 20 ns. The tail reset stays a minimum device.

## Runs

Every figure comes from the schematic, with
`signoff sim benches/blocks/blocks.toml strongarm_offset --corner CORNER --samples 20 -j 1`. The
rows for other reset sizes and for the previous cell ran the same deck on a copy of the cell.

| corner | offset sigma, 0.15u/4u resets | previous cell |
|---|---|---|
| typ | 0.53 mV | 0.56 mV |
| slow_cold | 0.48 mV | 0.49 mV |
| fast_hot | 0.62 mV | 0.72 mV |

`strongarm_decide` resolves 1 mV in 24.4 ns at typ, 38.1 ns at slow_cold and 17.8 ns at fast_hot
with no wrong decision, against 20.2 ns at typ for the previous cell, because the tail now starts
from vss.
