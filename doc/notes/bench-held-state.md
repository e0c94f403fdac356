# Held state after the co-simulated search

## What failed

The first `cal` bench held the code by setting the dac_bridge levels with `alterparam` and running
`reset` before `.ac`. Every analysis after the transient then printed
`Warning: mismatched XSPICE/co-simulator input counts` for the d_cosim instance, and the run was
void.

## Cause

Icarus (libvvp) runs once in a process. Any new analysis initialises d_cosim again, and the
instance comes back with no ports.

## Fix

`benches/include/logic.spice` chooses the logic by parameter with `.if`. With `held = 1` the
d_cosim instance is not in the netlist at all, and sources at the levels recorded at the end of the
search drive the same nets (bias_en follows wake, as the gate in the logic does). `cal` and `wake`
record the levels, set `held = 1` and run `reset`. The benches that search on `.ac` start held.
With `gates = 1` the synthesised logic in kit cells drives the nets instead, with its flops set by
`.ic`, for the power-down part of `supply`.
