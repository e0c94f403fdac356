# Wiring capacitance of the capacitor array

The first array that passed DRC and LVS reached every unit from above and below. Each column carried
one TopMetal2 line for each of its two top plate nets, 2 um apart, with a TopVia2 on every unit, and
three Metal4 lines under the units for the bottom plates. On the extracted array the `caps_ratio`
bench gave C1 per side 10.02 pF at typ against 9.32 pF of MIM, with 96 to 103 fF from node 1 to the
output nodes, and C1/C2 came out 1.3% above the 0.47095 of the level netlist's MIMs. The thick
TopMetal2 lines coupled side by side along the whole column, and each Metal4 line passed under the
bottom plates of other nets.

Each column now holds one top plate net, merged on TopMetal1, and at most two runs of one bottom
plate net, merged on Metal5. The runs leave the array at the column's ends only, under and over the
dummies there, so no wire crosses a unit of another net. Node 1 to the outputs fell to 19 to 68 fF.

What remains is mostly the units' own plate capacitance, which Magic extracts beside the kit's MIM
model (on one 6.45 um unit, 0.48 fF between the plates, 0.9 fF from the top plate and 1.26 fF from
the bottom plate to the substrate). It adds 3.6% to 4.2% per side and depends on the node, so C1/C2
would have risen by 0.6%. `cells/size_caps.py` therefore sizes the MIMs so that the array with its
measured load gives today's per-side capacitance. The load is interpolated between the unit sides
that were extracted, and the prediction at the chosen 6.62 um unit (C1/C2 0.47147, Crep/sqrt(C1 C2)
0.71055) agrees with `signoff run signoff/caps.toml` at typ (0.47148 and 0.71054) to within 0.002%.
