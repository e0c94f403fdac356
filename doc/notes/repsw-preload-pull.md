# Replica preload pulled by the ota's common-mode loop

## What failed

The first `repsw` kept the output chopper closed during rst. The preload holds capp at vcm (0.40 V)
and capn at cal_th (0.544 V), so Crep's common mode sat at 0.472 V while the replica ota's
common-mode loop drove its outputs toward 0.40 V. The ota then sank its common-mode current
through the preload switches into the vcm and cal_th sources. Those have 10 kOhm and 1 kOhm behind
them, so the two plates dropped by different amounts, and the sink current followed the bias code.

In `benches/blocks/replica_preload.sp` the preload landed 0.25 mV short at slow_cold code 27,
1.67 mV at typ code 13 and 2.26 mV at fast_hot code 4. That spread of 1.4% of the 142 mV ramp
depends on code and corner, so the calibration cannot take it out.

## Fix

The output chopper is now open during rst, so no ota current reaches the preload switches. Two
transmission gates (NMOS 0.5u, PMOS 1u) short the ota outputs through a 1.18 pF MIM (28u by 28u)
to ground while rst is high. The MIM is about as large as both sides of Crep's grounded part, so
the ota's common-mode loop keeps its usual load. An open ota output without it rang near 3.5 MHz
in an earlier trial.

Outside rst the hold MIM is switched off the ota outputs, and an NMOS parks it on vcm. Each ota
output then carries only the junction of one small switch, about 1.2 fF, which adds 0.02 to
0.03% to the loss at the chop. Parking the MIM at 0.4 V means that the first rst after power-up
starts from the right common mode even though the ota outputs sit at the rails. Without the park
switch the common mode at the end of the first rst at typ code 0 was still 53 mV high, and the
release step moved with the code.

The order of the edges is fixed by logic depth. A new inverter (rstd) lags the preload and hold
gates by one stage and enables the output chopper through its own NAND gates, so at the end of
rst the preload and hold switches open two stages before the chopper closes. The park switch
closes one stage after the preload has opened, so its charge never reaches capp.

## Results

The ota side of the chopper sits at 0.4 V when rst ends and shares charge with the plates, which
gives a release step of 0.7 to 0.9 mV. The step is the same at every code that a corner can land
on, so the figure that matters (start error, the preload plus the release step, against the
ideal -144 mV) is constant at each corner. You can take its mean out of cal_th.

`benches/blocks/replica_preload.sp` at the codes where each corner lands, as in the top-level
testbench (errors in mV):

| corner | codes | preload error, old | start error, old | preload error, new | start error, new |
|---|---|---|---|---|---|
| slow_cold | 27 to 30 | -0.25 to -0.28 | -0.50 to -0.52 | 0.001 | 0.694 to 0.699 |
| typ | 13 to 15 | -1.67 to -1.79 | -1.99 to -2.12 | 0.001 | 0.799 to 0.801 |
| fast_hot | 3 to 5 | -2.14 to -2.38 | -2.55 to -2.79 | 0.003 | 0.915 to 0.921 |

Over the landing codes the start error now spans 0.23 mV (0.16% of the ramp) instead of 2.3 mV.
The preload error stays under 4 uV at every code that ran (0, 3 to 5, 13 to 15, 27 to 31) and
at every corner. The pull on vcm is gone (under 4 uV, against 0.6 to 5.9 mV before).

The chop loss at code 13, as a share of the voltage across Crep at the chop, is -0.71% at
slow_cold, -0.59% at typ and -0.29% at fast_hot. With the old cell and the same deck it was
-0.68%, -0.58% and -0.35%.

No transition rings. After the release the ota common mode falls from 0.47 V and undershoots its
settled level once, by at most 3.5 mV at typ and 9.8 mV at fast_hot, then recovers without
oscillating. The hold settles within about 0.7 us of the start of rst at typ and fast_hot, also
in the first rst of a run, which starts with the ota outputs at the rails.

## Calibration

The whole circuit calibrated with the new cell at typ (code 15, fc 104.01 kHz) and at fast_hot
(code 4, fc 102.26 kHz). At slow_cold the run stops in its first operating point, with the old
cell as well, so this fix has no slow_cold calibration result. In the typ run the preload error
was under 0.03 mV and the start error 0.73 to 0.82 mV at all five bits (a copy of that run's
deck that also saves the plates).

## Limits

At fast_hot the release step grows with the code above 13, to 2.3 mV at code 31. The old cell
showed the same growth (its release step rose by 1.5 mV from code 13 to code 31), so it comes
from the ota's common-mode transient and not from the switches. fast_hot lands near code 4, where
the step is flat.

The operating point of the open-loop replica converges at slow_cold only with
`.options rshunt=1e12` in the deck. `replica_front.inc` gives the ota outputs 10 GOhm to vcm in
place of the ota's common-mode loop for the same reason.

## Runs

The old cell was run through `replica_preload.sp` for the comparison. Every block deck ran once per
corner with `benches/blocks/run.py`, and the calibration once per corner with
`signoff sim signoff/narif.toml cal --corner CORNER --samples 0`.

| deck | corners |
|---|---|
| `replica_preload.sp` (with the ota, bias and replica netlists) | typ, slow_cold, fast_hot |
| `repsw_charge.sp`, `repsw_ron.sp` | typ, slow_cold, fast_hot and the three crossings |
| `strongarm_decide.sp` | typ, slow_cold, fast_hot |
| `cal` | typ, slow_cold, fast_hot |
