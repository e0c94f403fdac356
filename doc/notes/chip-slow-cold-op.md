# No operating point at slow_cold

## What failed

At slow_cold (ss, 1.14 V, 0 C) ngspice found no operating point for the whole circuit in two
states: held after calibration with the replica off, and asleep. DC, gmin stepping and source
stepping failed, and the transient operating point stopped with "Timestep too small; trouble with
node vcm" and NaN on every node. That voided, at slow_cold, the `.ac` of `cal`, the code searches
of `thd` and `noise`, and both runs of `wake`. The transient calibration itself ran, because the
replica is on then. At typ and fast_hot every bench completed.

## Cause

A node that only off devices touch is set by their leakage, a few femtoamps at 0 C, which is below
the conductance that gmin stepping adds and then takes away. The `ota` had many such nodes while
asleep and now holds them at a rail (see `ota-sleep-state.md`). The rest were in the replica
switches and the comparator. In the held state, 1 pA into a node at slow_cold moved these by:

| cell | node | level | shift per pA |
|---|---|---|---|
| `repsw` | `x1_m` (chop low), `x0_m` (chop high) | 1.12 V | 45 mV |
| `repsw` | `dp_m` (chop low), `cp_m` (chop high) | 0.18 V | 33 mV |
| `strongarm` | `qb_m` (out low), `q_m` (out high) | 0.97 V | 720 mV |
| `strongarm` | `tail` | 0.09 V | 84 mV |
| `strongarm` | `pp`, `pn` | 0.10 V | 57 mV |

The `repsw` nodes are the series PMOS nodes of its NOR gates, where the rail-side PMOS is off and
the other one either is off as well or can only pass a low level down to its threshold. The
comparator's `q_m` and `qb_m` are the series NMOS nodes of the SR latch's NAND gates, and `tail`,
`pp` and `pn` had no reset at all while clk was low.

## Fix

Every one of these nodes now has an on device to a rail while the cell is idle:

| cell | device | holds | while |
|---|---|---|---|
| `repsw` | NMOS 0.15u/0.3u on each NOR's stack node, gated like its rail-side PMOS | stack node at vss | that PMOS is off |
| `strongarm` | PMOS 0.15u/0.3u on each NAND's stack node, gated like its lower NMOS | stack node at vdd | that NMOS is off |
| `strongarm` | NMOS 0.15u/0.13u from `tail` to vss on clkb | `tail` at vss | clk is low |
| `strongarm` | NMOS 0.15u/4u from `pp` and from `pn` to vss on clkb | `pp`, `pn` at vss | clk is low |

The long channel of the `pp` and `pn` switches matters, and `strongarm-held-state.md` explains it.
No bench option was changed. The benches keep their gmin and have no shunt resistors.

## Runs

Every figure below comes from the schematic. The block decks `repsw_held` and `strongarm_held`
step 1 pA into every node of the cell in turn, held and asleep (en, rst and clk low, bias line at
vdd), at both chop levels, both latch states and with the comparator's inputs at 0 V and 0.4 V. A
node counts as weak above 1 mV/pA. Each was run with
`signoff sim benches/blocks/blocks.toml BENCH --corner CORNER -j 1`, and the rows marked "before"
ran the same deck on the cells of the previous revision.

| bench | corner | largest shift per pA | weak nodes |
|---|---|---|---|
| `repsw_held` | slow_cold, before | 44.8 mV | 4 |
| `repsw_held` | slow_cold | 0.11 uV | 0 |
| `repsw_held` | typ | 0.73 uV | 0 |
| `repsw_held` | fast_hot | 3.4 uV | 0 |
| `strongarm_held` | slow_cold, before | 720 mV | 16 |
| `strongarm_held` | slow_cold | 0.80 uV | 0 |
| `strongarm_held` | typ | 4.9 uV | 0 |
| `strongarm_held` | fast_hot | 4.1 uV | 0 |

The whole circuit, each with `signoff sim signoff/narif.toml BENCH --corner CORNER -j 1` (and
`--samples 0` for `cal`):

| bench | corner | figure | limit |
|---|---|---|---|
| `cal` | slow_cold | code 30, 101.24 kHz | 95 to 105 kHz |
| `cal` | typ | code 14, 102.49 kHz | 95 to 105 kHz |
| `cal` | fast_hot | code 4, 102.35 kHz | 95 to 105 kHz |
| `thd` | slow_cold | -56.81 dB | -35 dB |
| `noise` | slow_cold | 102.87 uVrms | 150 uVrms |
| `wake` | slow_cold | 13.60 us (13.10 us after calibration, 13.60 us from sleep) | 25 us |
| `supply` | fast_hot | pd_ua 0.651 uA, active_ua 17.80 uA | 1 uA, 180 uA |

The `.ac` and `.noise` operating points at slow_cold converge by dynamic gmin stepping.

The held state costs a little leakage. `supply` at fast_hot gave pd_ua = 0.638 uA with the
previous cells, so the holders add about 13 nA to the whole chip. In `repsw_charge` at ff_wcs the
replica switches draw 12.4 nA with en low, against 7.6 nA before, because the two NOR stack nodes
held at vss put the full supply across their off 1.2u PMOS. In `strongarm_idle` at fast_hot the
comparator idles at 11.8 nA, against 2.7 nA before, because the tail now sits at vss under its off
tail switch.

Nodes outside these two cells were not tested here. The comparator's SR latch still needs the
held benches' `.ic` to start from one side, because both of its states are valid operating points.
