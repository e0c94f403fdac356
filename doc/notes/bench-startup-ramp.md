# Supply ramp of the whole circuit at slow_cold

## What failed

The first `startup` bench on the whole circuit stopped at slow_cold in its 1 us supply ramp, with
"Timestep too small; trouble with node vcm" at 1.37 us, as the supply passed about 0.42 V. The 100 us
ramp and the wake edge completed, and typ and fast_hot completed all three runs.

## Cause

Two things were found.

- The held states start the comparator's SR latch from out low by `.ic`. With the supply at 0 V
  at the start of a ramp, that `.ic` pushed 48 mA through the latch's junctions into the supply in
  the operating point. The latch now gets no `.ic` when the supply ramps from zero.
- The failure stayed after that. Scratch copies of the deck at slow_cold showed that it does not come
  from the references. With vcm, cal_in, cal_th and the input common mode ramped together with the
  supply, the run still stopped at 1.37 us. A 20 ns step limit stopped at 1.45 us, and a 10 ns or
  5 ns step limit, or a 2 us ramp, ran to the end. No node jumps in the 10 ns run (vcm stays within
  4 mV of 0.4 V, and `vbp` follows the supply), so the stop is ngspice's step control and not an
  event of the circuit.

## Fix

The 1 us ramp runs with a 10 ns step limit. The ramp run costs about 130 CPU-seconds at slow_cold
instead of 40.
