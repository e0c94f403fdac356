# Held operating point with fsel high

## What failed

With the drawn cells' fingers merged (design note "Fingers merged in the extracted netlists"), the
mismatch run of `cal` at typ (`signoff sim signoff/narif.toml cal --corner typ --samples 10 -j 8`)
lost two of its ten samples:

- Sample 8 calibrated to code 11, and its `.ac` with `fsel` high gave no value: the held operating
  point failed dynamic and true gmin stepping, source stepping and the transient operating point
  ("Timestep too small; trouble with node vcm"). The held point with `fsel` low converged.
- Sample 2 stopped on "time reversal in Icarus Shim VPI" at 1.0034 us, just after the first edge of
  the bench clock (see below).

## Cause of the failed operating point

The held deck of sample 8 with `fsel` high, solved alone by `op`, failed the same way with the
options `reltol=1e-3`, `gmin=1e-11`, `gminsteps=1 srcsteps=1`, `itl1=1000 gminsteps=200 srcsteps=200`
and `rshunt=1e12`. It converged with ngspice's KLU solver in place of Sparse, with `rshunt=1e9`,
with `abstol=1e-10 vntol=1e-4`, and with a nodeset of 0.4 V on vcm, outp, outn, n1p and n1n. KLU
and the loose tolerances reach the same point (outp 0.40050 V, outn 0.40288 V, every node within
0.2 uV, and the inner node of the NAND that drives the bank switches within 1 uV), so a solution exists and the solvers lose their way to it.

KLU is no cure: with it for every bench, the same mismatch run lost sample 5 (code 9), whose held
point with `fsel` high failed where Sparse had converged. With the nodeset, sample 5's held point
converges with either solver, to outp 0.40767 V in each case.

## Fix

`benches/include/logic.spice` starts vcm, outp, outn, n1p and n1n at 0.4 V in every held state
(`.nodeset`). A nodeset only starts Newton's iterations; ngspice releases it before the last ones,
so the point is the circuit's own. The linear solver stays Sparse.

## The time reversal

d_cosim hands each output change of the logic to the analog side after the model's `delay`
(1 ns by default). A change that comes more than `delay` before the end of the analog step it falls
in makes d_cosim cut that step short; if ngspice then rejects the shorter step, Icarus has already
run past the time that ngspice returns to, and the Icarus shim reports the reversal as an error. The
logic now has `delay=10n`, which covers the analog steps across the bench clock's 5 ns edges. Every
output of the logic moves by the same 10 ns, 1% of the clock period. Sample 2's deck, cut at 6 us,
reports the reversal with the old delay and runs clean with the new one.

## Runs

The decks are the bench's own, copied from the runs above with the control block replaced by one
`op` in the held state (or a `tran` to 6 us for the reversal), run by `ngspice -b` with the kit's
`.spiceinit`.
