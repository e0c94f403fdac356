# Held operating point at slow_cold with the extracted transconductor

With the extracted `ota` in every transconductor, `signoff sim ... cal --corner slow_cold --samples
0` calibrates in transient but finds no operating point for the `.ac` run with the held code. Gmin
and source stepping fail, the transient operating point stops with "timestep too small", and the
`.ac` run then reports trouble with node `vcm`. The same bench on the schematic lands at code 30 and
101.18 kHz, and with the extracted cell it lands at code 14 and 102.16 kHz at typ and at code 4 and
102.05 kHz at fast_hot.

The failure is not carried by one part of the layout. These runs of `cal` at slow_cold, each with a
variant of the cell given as its schematic, show it.

| cell | result |
|---|---|
| schematic | code 30, 101.18 kHz |
| schematic with every matched pair split into halves, as drawn | no operating point |
| extracted | no operating point |
| extracted without its wiring capacitors | no operating point |
| extracted without junction areas and perimeters | no operating point |
| extracted without its wiring capacitors and its 20 shorted dummies | code 30, 101.19 kHz |

The shorted dummies and the split halves change nothing at DC, so the held operating point of the
whole chip at slow_cold is on the edge of what ngspice converges to, and any small change of the
netlist can tip it. This stays open. It must be made robust in the bench or the circuit before the
biquad benches run on the extracted cell, because the drawn pairs need their dummies.
