# Corner change while awake

The filter is awake at code 11, where `cal` lands at typ, with 100 mVpp differential at 10 kHz at
its input. `fsel` rises at 200 us and falls at 600 us. Each settling time runs from the edge on
`fsel` until the differential output stays within 1% of the amplitude of the sine it ends on. That
sine is fitted, with its offset, over the last two periods before the next edge (400 to 600 us
after the rise, 800 to 1000 us after the fall).

The figures come from one run of `benches/blocks/mode_change.sp` at revision 5572c38 (the circuit of
abf7d7a):

```
signoff sim benches/blocks/blocks.toml mode_change --corner typ -j 1 --out build/sim/mode_change_typ
```

Only typ (tt, 1.2 V, 27 C) was run. The run holds the whole filter as transistors, with the
transconductor, the capacitor array, the banks, the bias generator and the comparator extracted,
and the replica's switches and the kit's cells from their schematics.

| edge | corner after the edge | settling to 1% |
|---|---|---|
| `fsel` rises | 25 kHz | 36.97 us |
| `fsel` falls | 100 kHz | 8.61 us |

At the rise the output must take up the lag of the 25 kHz corner (about 26 degrees more at
10 kHz), and the banks come in with their plates at vcm, so the step settles with the time
constant of the slower corner. At the fall the banks leave with their charge, and the 100 kHz
corner settles four times faster.

The same deck on the circuit before the capacitors, the bias and the comparator were drawn gave
36.98 us and 8.63 us, and on the design before the trim centring (code 14) 36.7 us and 8.5 us. Those
two runs were made on revisions that were later squashed into b539276.
