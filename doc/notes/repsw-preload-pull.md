# Replica preload pulled by the ota's common-mode loop

## What is seen

On its own, `repsw` preloads Crep to within 0.07 mV of vcm - cal_th at every corner
(`benches/blocks/repsw_charge.sp`). With the ota of `netlists/replica.spice` on the other side of
the output chopper, the preload lands short, and by an amount that follows the code and the
corner (`benches/blocks/replica_preload.sp`, references as in the top-level testbench):

| corner | code 4 | code 13 | code 27 |
|---|---|---|---|
| slow_cold | -0.11 mV | -0.15 mV | -0.25 mV |
| typ | -1.11 mV | -1.67 mV | -2.55 mV |
| fast_hot | -2.26 mV | -3.26 mV | -4.78 mV |

At the code that each corner lands on (about 27 to 30, 13 and 3 to 4) the error runs from -0.25 mV
to -2.26 mV, a spread of 1.4% of the 142 mV ramp, and the calibration turns it into an fc error.

## Cause

The preload holds capp at 0.40 V and capn at 0.544 V, so Crep's common mode sits at 0.472 V while
the ota's common-mode loop drives its outputs toward vcm. The output chopper stays closed during
rst, so the ota sinks its common-mode current through the preload switches into the vcm and cal_th
sources. Those have 10 kOhm and 1 kOhm behind them, so the two plates drop by different amounts.
The sink current follows the bias current, hence the code.

## Repair that was built and held back

A version of the cell opened the output chopper during rst and held the two ota outputs together
on a 1.18 pF MIM (28u by 28u), switched off them outside rst and parked on vcm, with the edge
order set by logic depth. In `replica_preload.sp` its preload error stayed under 4 uV at every
code and corner that ran, and the start error (preload plus release step) spread only 0.23 mV
over the landing codes. The whole circuit calibrated with it at typ and fast_hot.

With it, ngspice found no operating point for the whole circuit at slow_cold, held or asleep.
Both versions had NOR stack nodes that only leakage set at 0 C (`x1_m`, `dp_m`, 45 and
33 mV/pA), and `chip-slow-cold-op.md` has the rest.

Those nodes are now held at a rail, and the repair was tried again on that cell, with the same
holders. `repsw_held` then finds no weak node at slow_cold (largest shift 0.10 uV/pA, with `rstd`,
the output gates and `hold` included), and `cal` lands at code 13 and 100.87 kHz at typ and at
code 3 and 99.37 kHz at fast_hot. At slow_cold the first operating point of `cal`, at the start
of the calibrating transient, fails gmin stepping, source stepping and the transient operating
point, so the run gives no value. The cell with the closed output chopper stays in place.

## Status

Open. The cell keeps its output chopper closed during rst, and the error above stands in the
calibration. The preload then starts the ramp further below the decision point than cal_th sets,
so the search keeps more current. At the corners' landing codes it raises fc by about 0.2% at
slow_cold, 1.2% at typ and 1.6% at fast_hot.
