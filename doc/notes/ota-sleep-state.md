# Operating point of a powered-down transconductor

## What failed

With `vbp` at `vdd`, as in the replica after calibration and in every transconductor while the
filter sleeps, ngspice found no operating point at slow_cold. One transconductor asleep, with its
inputs and `vcm` at 0.4 V and 1 pF on each output, failed gmin stepping and source stepping and only
got through a transient operating point. A shunt conductance then put the outputs wherever it pulled
them, so they were not defined at all:

| shunt to ground | `outp` (V) |
|---|---|
| none (transient operating point) | 0.016 |
| `rshunt=1e11` | 0.651 |
| `rshunt=1e9` | 1.126 |

The whole chip failed the same way at slow_cold, asleep and in the held state with the replica off,
and its transient operating point stopped with "Timestep too small; trouble with node vcm". That
voided the `.ac` of `cal`, the code searches of `thd` and `noise`, and the run of `wake` that starts
asleep.

## Cause

Every current of the cell mirrors `vbp`. With `vbp` at `vdd`, each internal node sits between
devices that are off, and only their leakage and gate current set it, a few femtoamperes at
slow_cold. The boost and common-mode loops still close around these nodes. Their conductance lies
below the 1e-12 S that gmin stepping adds and then takes away, so the last Newton steps run away,
and the run ends with NaN on every node.

## Fix

A detector on a copy of `vbp` drives two lines, `asleep` and `awake`, and minimum-size switches hold
the internal nodes at a rail while no bias current flows. Only `vbtop` and `mb3` stay on the `vbtop`
diode, which keeps the wake as fast as before. The transconductor note describes the circuit under
Power-down. Asleep at slow_cold, 1 pA into a node of the cell moves `mb3` by 18 mV, `vbtop` and
`detect` by 7 mV, and every other node by less than 0.01 uV. The same test on the old cell gave no
repeatable answer, because its operating point came from the transient.

The detector was later replaced by the logic-level port `en` (see the note Sleep entry from a logic
level). The pins and their rails are unchanged.

## Runs

The deck holds one transconductor with `vbp` at `vdd`, inputs and `vcm` at 0.4 V and 1 pF on each
output, and runs `op` with `method=gear reltol=1e-4`. It gives:

| corner | old cell, `outp` with no shunt, 1e11 and 1e9 | new cell, `outp` in all three | asleep current |
|---|---|---|---|
| typ | gmin stepping, 6 mV to 1.17 V | gmin stepping, 0.5 uV | 0.82 nA |
| slow_cold | transient operating point, 16 mV to 1.13 V | gmin stepping, 70 nV | 0.07 nA |
| fast_hot | gmin stepping, 6 to 409 mV | direct, 11 uV | 14.5 nA |

The asleep current comes from a 200 us transient. It was 11.7 nA per transconductor at fast_hot
before, so five transconductors add about 14 nA to the power-down current.

Each run below was made with `signoff sim signoff/narif.toml BENCH --corner CORNER -j 1` on the
cells as they stand, then repeated on the same deck with the old transconductor where a comparison
was possible.

| bench | corner | new cell | old cell | CPU |
|---|---|---|---|---|
| `ota_gain` | typ / slow_cold / fast_hot | 78.27 / 80.29 / 65.07 dB | same within 0.04 dB | 5 to 6 s each |
| `stab` | typ / slow_cold / fast_hot | CMFB 67.8 / 72.9 / 61.9 deg | same within 0.1 deg | 39 to 45 s each |
| `noise` | typ | 101.38 uVrms | 101.38 uVrms | 36 s |
| `thd` | typ | -51.95 dB | -51.95 dB | 165 s |
| `wake` | typ | 13.04 us | 12.98 us | 176 s |
| `wake` | slow_cold | no value, the first operating point fails | the same failure | 25 s |
| `noise` | slow_cold | no value, four of the five search points and the noise point fail | | 585 s |
| `cal` | slow_cold, `--samples 0` | no value, the first operating point fails | | 119 s |

The DC gain and Gm of every code from 0 to 31 moved by at most 0.035 dB and 0.03 % at fast_hot, and
by less at the other corners.

## Still open

The runs at slow_cold still fail, now outside this cell. They complete when the present replica
switches are replaced by the version from before their output gates and hold switch were added:

| bench at slow_cold, old `repsw` | figure | CPU |
|---|---|---|
| `cal` | code 30, 101.13 kHz | 147 s |
| `noise` | 102.30 uVrms | 46 s |
| `wake` | 13.74 us from sleep, 1.86 us after calibration | 158 s |

With that `repsw`, the chip's operating point also converges by gmin stepping at all three corners,
asleep and in the held state, and at code 28 at slow_cold. With the present `repsw` it fails at
slow_cold in both states. On its own, with its transconductor replaced by 1 MOhm loads, the present
`repsw` fails gmin stepping at slow_cold and converges only by source stepping. Its weakest nodes
are `x1_m` and `dp_m` (45 and 33 mV/pA). The comparator holds the weakest nodes of the chip in the
held state (`q_m` 720 mV/pA, `tail` 84 mV/pA, `pp` and `pn` 57 mV/pA), and the bias cell's `kicksrc`
reaches 565 mV/pA while asleep.
