# Cascode headroom at code 31

## What failed

The NMOS cascodes of the transconductor sat in triode at high codes on the fast corners. Their
sources are held at `vrefn`, which came from a self-cascode with a strong-inversion bottom (0.5u/20u)
under a weak-inversion top (4u/1u), fed by I/4. That reference rose with the bias current, from
0.21 V at code 0 to 0.32 V at code 31 at fast_hot, while the output common mode fell to 0.38 V. With
wcs passives at ff and 70 C the search lands at the top of the trim range, so this is an operating
point and not a corner of the sweep alone.

The margin below is vds - vdss, with vdss the kit model's own saturation voltage. It is stricter than
2 Id/gm by 20 to 45 mV for these devices. A scratch operating-point deck (one transconductor with the
real `bias` cell in the `ota_gain` setting) gave for the NMOS cascode:

| corner | code 0 | code 13 | code 31 | `vrefn` at code 0 / 31 |
|---|---|---|---|---|
| typ | 123 mV | 83 mV | 39 mV | 0.169 / 0.250 V |
| slow_cold | 173 mV | 139 mV | 101 mV | 0.141 / 0.208 V |
| fast_hot | 52 mV | 1 mV | -56 mV | 0.212 / 0.316 V |
| fast_hot_low | 53 mV | 3 mV | -54 mV | 0.212 / 0.315 V |
| ss_bcs | 161 mV | 123 mV | 80 mV | 0.151 / 0.228 V |
| ff_wcs | 66 mV | 22 mV | -27 mV | 0.198 / 0.290 V |

`ota_gain` then read 65.1 dB at fast_hot, code 31.

## Cause

The bottom of the old self-cascode ran at twelve times the current density of a sink unit, so
`vrefn` followed the square root of the current: 80 to 100 mV over the trim range, and 40 to 60 mV
more at the fast corner, where the constant-gm bias runs the largest current. The folding node only
has to clear the sinks' saturation voltage, which rises far less. Over every corner and code the
best folding-node level for both devices stays within about 0.20 to 0.21 V.

## Fix

`vrefn` now comes from a self-cascode of its own, fed with I/4 by a top-source unit on `vbtop`
(`xmb5`, 6u/5u). Its bottom (3u/15u) runs in moderate inversion, at twice the density of a sink unit,
and its top (120u/1u in 12 fingers) runs deep in weak inversion, where its gate-source voltage falls with the current and cancels much
of the bottom's rise. `vrefn` now rises by 25 mV over the trim range at typ and by 52 mV at
fast_hot. The old self-cascode stays as the mirror reference of the NMOS copies (`xcopy_top`,
`xcopy_bot`, gate `copy_gate`), so the top-source, `vrefp` and PMOS-booster tail currents are
unchanged. Every node of both self-cascodes has a sleep pin to vss. The cell draws 0.25 I
more, about 0.2 uA per transconductor at code 13, and the load on `vbp` is unchanged.

A first version fed the new self-cascode from `vbp` with a third 1.5u/10u device. The asleep chip
then found no operating point at slow_cold in the second run of `wake`: gmin stepping, source
stepping and the transient operating point all failed, with NaN on every node. The same held deck
(code 30, 45 us transient) converged by gmin stepping with the earlier cell, with the new cell fed
from `vbtop`, and with the new cell less `xmb5`. The cause was not traced further than that device.

`cells/size_ota.py` picks the bottom length. It feeds candidate self-cascodes from the real `bias`
cell at five corners and takes the length that maximises the smaller of the NMOS cascode margin at
code 31 (beyond 50 mV) and the sink margin at code 0, from the measured output common mode and a
7 mV booster offset.

The bar is 50 mV of vds - vdss for every cascode at the DC operating point, at code 31 and at every
corner and crossing. A full-scale output moves each side by 25 mV, so the cascode keeps at least
25 mV at the peak. The sinks cannot have the same bar at code 0 on the fast corners, because the
folding node would have to stay flatter over the code than this self-cascode allows. What the
cascodes gain at code 31 the sinks lose at code 0.

## Results

`ota_gain` prints the margins at its `code` parameter (31 unless `--at code=N` sets it), beside the
gain of codes 0, 13, 31 and that code. All figures are from the schematic, made with `signoff sim
benches/blocks/blocks.toml ota_gain --corner CORNER --at code=N -j 1`.

| corner | NMOS cascode, code 0 / 13 / 31 | PMOS cascode, code 31 | sink, code 0 / 13 / 31 | `gain_db` | `gm_us` |
|---|---|---|---|---|---|
| typ | 140 / 129 / 116 mV | 435 mV | 34 / 39 / 43 mV | 77.94 | 4.419 |
| slow_cold | 188 / 180 / 170 mV | 409 mV | 19 / 22 / 25 mV | 79.82 | 3.995 |
| fast_hot | 110 / 83 / 59 mV | 498 mV | 19 / 37 / 49 mV | 72.70 | 4.905 |
| fast_hot_low | 111 / 84 / 60 mV | 324 mV | 18 / 36 / 49 mV | 72.62 | 4.877 |
| ss_bcs | 185 / 176 / 164 mV | 390 mV | 20 / 23 / 27 mV | 79.80 | 4.886 |
| ff_wcs | 120 / 94 / 70 mV | 523 mV | 12 / 30 / 44 mV | 71.76 | 4.012 |

`gain_db` is the least of the codes run, and `gm_us` is at code 13. The sink margin at code 0 was 32
to 71 mV before the change and is now 12 to 34 mV. The gain at code 0 moved by less than 0.5 dB at
every corner. Only fast_hot and fast_hot_low calibrate near the low end of the range.

The filter benches on the new cell, each on the schematic:

| bench | corner | figures | command |
|---|---|---|---|
| `stab` | typ | CMFB 69.2 deg, NMOS boost 79.7 deg, PMOS boost 74.9 deg | `signoff sim signoff/narif.toml stab --corner typ -j 1` |
| `stab` | slow_cold | CMFB 74.4 deg, NMOS boost 81.1 deg, PMOS boost 76.9 deg | the same at slow_cold |
| `stab` | fast_hot | CMFB 63.2 deg, NMOS boost 78.1 deg, PMOS boost 72.6 deg | the same at fast_hot |
| `cal` | ff_wcs | code 31, 101.92 kHz | `signoff sim benches/blocks/blocks.toml cal --corner ff_wcs -j 1` |
| `thd` | ff_wcs | -61.7 dB at code 30 from its own search | `signoff sim benches/blocks/blocks.toml thd --corner ff_wcs -j 1` |

Each `stab` figure is the least over codes 0, 13 and 31. At fast_hot, where the search lands near
code 4, `ota_gain --at code=4` gives 101 mV for the NMOS cascode and 26 mV for the sinks.

Asleep, one transconductor draws 15.3 nA at fast_hot, 0.89 nA at typ and 0.08 nA at slow_cold (a
200 us transient of one cell with `en` low and the real `bias` cell), against 14.6, 0.82 and 0.07 nA
before. `vbtop` is left about 0.1 V below `vdd` asleep, so `xmb5` leaks the difference into the
pinned `vrefn_gate`.
