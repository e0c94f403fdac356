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

At the code that each corner lands on (about 27, 13 and 4) the error runs from -0.25 mV to
-2.26 mV, a spread of 1.4% of the 142 mV ramp, and the calibration turns it into an fc error.

## Cause

The preload holds capp at 0.40 V and capn at 0.544 V, so Crep's common mode sits at 0.472 V while
the ota's common-mode loop drives its outputs toward vcm. The output chopper stays closed during
rst, so the ota sinks its common-mode current through the preload switches into the vcm and cal_th
sources. Those have 10 kOhm and 1 kOhm behind them, so the two plates drop by different amounts.
The sink current follows the bias current, hence the code.

## Status

Not fixed. The cell follows its interface, which keeps the output chopper closed during rst.

One repair that keeps the pins was tried once in a scratch copy of the cell, with the same deck:
during rst the output chopper opens, and a switch holds the two ota outputs together on a 1.2 pF
MIM that stands in for Crep's grounded part, so that the common-mode loop stays stable. Without
that MIM the loop rang at about 3.5 MHz during rst. With it, the preload error is under 0.01 mV at
every code and corner that ran, and the release leaves a constant step of 0.75 to 0.83 mV at the
landing codes (charge shared with the ota side, the same at every code). The run at slow_cold,
code 27, failed its operating point and is not covered. The cost is a second MIM in the replica
and about 4 fF more on the ota side of the chopper.
