# Unit counts and centroids

With every capacitor placed point-symmetric about the array centre on its own, every count must be
even, because the array has no unit at its centre. The per-side capacitance 4 Cfloat + Cgrounded
then moves in steps of eight and two units, and with C1/C2 held to a window 0.15% wide the grounded
capacitors came out 8% to 25% from today's at every unit side between 6 and 9 um.

Each floating half is now the mirror image of its partner with plates swapped, and each grounded
capacitor that of the other side's. The floating capacitance of a node pair and its two grounded
capacitors keep their centroids at the centre, any count is possible, and every capacitor lies
within 3% of today's with the array's load. A linear gradient then changes the two halves of a
floating capacitor in opposite directions, which leaves their sum unchanged, and makes the two
grounded capacitors of a node pair differ by about 0.05% of one of them. The pairs of a group are
turned so that each capacitor's own centroid lies within 21 um of the centre.
