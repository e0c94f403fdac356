# Bank layout

Each half of the bank is now eight units of 24.88 um in two full columns of the array, the halves
in the order a b b a, so both centroids sit at the centre. Drawn with units of 24.98 um, which add
up to the 70.75 um squares of before, the extracted bank gave 30.350 pF per side at typ against
30.103 pF for the schematic, 0.82% more. Magic extracts 94 fF between the plates and 61 fF from
each plate to the substrate beside the kit's MIM model, 249 fF per side in all.
`cells/size_bank.py` now takes that load off the units, and the extracted bank gives 30.110 pF per
side, 0.03% above the 70.75 um halves. The schematic alone is therefore 0.8% below them, and only
the extracted bank (the `layout` key of `bank`) holds fc25 where it was.

The first row divided the bank's capacitance by a fixed 9.844 pF for node 1, so it moved with the
MIM corners by 10% either way. The bench now drives node 1's MIMs from the level netlist beside the
bank, and the ratio stays within 0.12% of typ over the three corners.

The first layout put the Metal3 pads of the port nets 0.8 um apart, 0.2 um between pads, and DRC
reported two M3.b spaces under 0.21 um. The pads are now 1.0 um apart.
