# Transconductor halves placed about the pair's centre

The sinks, the tails and the top sources of the transconductor are split in halves and placed in
mirrored order on both sides of the input pair, so that a gradient across the cell no longer turns
into a differential current at the folding nodes.

## First cut

The first cut also split the PMOS cascodes. Each output then ran across the whole cell, and the
extracted outputs carried 80 to 89 fF of wiring against 50 to 63 fF before. Q rose 0.65% at typ and
0.8% at fast_hot (the calibration bench at typ, slow_cold and fast_hot, and an `.ac` at codes 10
and 11 with the logic held), which put fast_hot and typ above the 0.7106 of the Q row.

Fix: the cascodes stay whole, each beside its own output. They carry the top sources' current and set
no ratio, so their place does not matter for matching. Q then equals that of the earlier layout
within 0.1% at typ and fast_hot.

## Tail halves against the diode

Each 6 um tail became two 3 um halves, while the bias diode they mirror stayed one 6 um finger. The
narrow-width shift of the threshold raised the tail current, and fc at a fixed code rose 1.9% at
typ and 2.7% at fast_hot. Fast_hot then calibrated to code 1, inside the two spare codes.

Fix: the diode is drawn in two 3 um fingers with the same W/L. fc at codes 10 and 11 at typ and 1 and
2 at fast_hot is then within 0.1% of the earlier layout.
