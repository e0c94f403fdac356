# Unit counts and centroids

With every capacitor placed point-symmetric about the array centre on its own, every count must be
even, because the array has no unit at its centre. The per-side capacitance 4 Cfloat + Cgrounded
then moves in steps of eight and two units. With C1/C2 held to a window 0.15% wide, the best unit
side between 6 and 9 um still left a grounded capacitor 8% from today's, and 12% once the array's
own load was counted.

Each floating half is now the mirror image of its partner with plates swapped, and each grounded
capacitor that of the other side's. The floating capacitance of a node pair and its two grounded
capacitors keep their centroids at the centre, any count is possible, and every capacitor lies
within 3% of today's with the array's load. A linear gradient then changes the two halves of a
floating capacitor in opposite directions, which leaves their sum unchanged, and makes the two
grounded capacitors of a node pair differ in proportion to their centroids' distance from the
centre. The pairs of a group are turned and stacked so that this distance is at most 23 um (the
replica's grounded capacitors of seven units), and at most 9 um for the others. `layout/caps.py`
prints every centroid.
