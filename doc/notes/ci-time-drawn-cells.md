# CI time with every block drawn

With the capacitor array, the bank, the bias generator and the comparator drawn and extracted, the
clean-clone CI of revision 7a0b09a took 1902 s, although its faults stage stopped at once on a patch
that no longer applied. The last clean-clone run on 8 free cores with only the transconductor drawn,
on a revision later squashed into b539276, took 1653 s in all. The spec stage of 7a0b09a needs about
12,200 s of simulation, so even a perfect packing on 8 cores takes about 25 minutes before the
faults.

## Causes

- Magic extracts every finger of a device as a device of its own. The extracted transconductor
  holds 180 MOS against 109 in its schematic, and the extracted bias 329 against 51, because every
  DAC unit and cascode finger is a device. The whole filter now evaluates about 1,330 MOS in place
  of about 700, and every `cal` run (24 of them in CI) takes about 300 s.
- At slow_cold the operating points of `stab` at codes 0 and 31 fail gmin and source stepping and
  fall back to ngspice's transient operating point, about 140 s each, so `stab` takes 790 s there
  against 110 s at typ. Each of its four circuits converges alone at code 0 in under 7 s, and the
  whole deck converges at code 13, so the combination at the ends of the trim is what fails.
  Raising `itl1` to 500, `gminsteps` to 100 or `srcsteps` to 100 did not help. The planted fault on
  node 1's grounded capacitors reruns `stab` at every corner, so it pays this cost again.

## Fix

The benches of the whole filter now simulate Magic's netlists with each transistor's fingers merged
into one instance (design note "Fingers merged in the extracted netlists"). That takes the filter
back to the schematics' device count, and `stab` at slow_cold finds every operating point by Newton.
`stab` still steps its codes with `reset`, which now takes 61 to 83 s a corner.

The clean-clone CI of revision 4dd25f1, with the fingers merged, took 1189 s (19 min 49 s) on 8
cores, with every configuration SIGNOFF PASS.
