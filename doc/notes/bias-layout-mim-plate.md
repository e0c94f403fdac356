# Top plate of a small MIM

## What failed

The first drawing of `bias` placed its start-up capacitors `xcq` (6u) and `xcks` (3u) as
`layout/ota.py` places its 8u ones, with a TopMetal1 strip 1.64 um wide from the middle of the plate
down to a Metal5 island. LVS found the top plates of both on nets of their own, and DRC gave two
TM1.b errors (TopMetal1 space or notch under 1.64 um) at the lower edge of each plate.

## Cause

The strip reached only 0.22 um above the lower edge of the MIM. The kit's PCell insets its own
TopMetal1 from that edge by an amount that follows from its grid of MIM vias: 0.22 um on an 8u
plate, which the strip just meets, but 0.48 um on a 6u plate and 0.24 um on a 3u plate. Where the strip was narrower than the plate's TopMetal1, its sides left notches of 0.44 um.
With the Metal5 tab of the bottom plate at the old place, a 3u capacitor would also have shorted
the tab to the island.

## Fix

The strip now takes the x range of the PCell's own TopMetal1 and overlaps it by 0.5 um, and the tab
sits 0.1 um beyond the right edge of the MIM, inside the bottom plate's Metal5 but clear of the
island.
