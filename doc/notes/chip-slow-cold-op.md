# No operating point at slow_cold

## What fails

At slow_cold (ss, 1.14 V, 0 C) ngspice finds no operating point for the whole circuit in two
states: held after calibration with the replica off, and asleep. DC, gmin stepping and source
stepping fail, and the transient operating point stops with "Timestep too small; trouble with node
vcm" and NaN on every node. That voids, at slow_cold, the `.ac` of `cal`, the code searches of
`thd` and `noise`, and both runs of `wake`. The transient calibration itself runs (the replica is
on then). At typ and fast_hot every bench completes.

## Cause

A node that only off devices touch is set by their leakage, a few femtoamps at 0 C, which is below
the conductance that gmin stepping adds and then takes away. The `ota` had many such nodes while
`vbp` sits at vdd. It now holds them at a rail from a sleep detector on `vbp` (see
`ota-sleep-state.md`), and one asleep transconductor then converges at every corner. In the whole
circuit the weakest nodes left are the stack nodes of the control gates in `repsw` (`x1_m`,
`dp_m`, 45 and 33 mV/pA) and the latch and tail of `strongarm` (`q_m` 720 mV/pA, `tail`
84 mV/pA, `pp` and `pn` 57 mV/pA). With the earlier `repsw`, before its output chopper opened
during preload, the circuit converges at slow_cold, held and asleep.

## Status

Not fixed. The rows fc, thd, noise, wake and wake_from_sleep stay pending at slow_cold. The next
step is to give those nodes a defined level in `repsw` and `strongarm` (a stack node held by its
own gate's complement, the comparator's tail and latch reset to a rail while clk is low), in the
same way as in the transconductor.
