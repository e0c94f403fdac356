# Power-down current read through a bench resistor

## What failed

The first asleep run of `supply` read 1.25 uA at typ and 1.94 uA at fast_hot, against 1 uA.

## Cause

`benches/include/logic.spice` tied `cal_done` to ground through 1 MOhm, to keep the net from
floating. With the logic in kit cells, the flop that drives `cal_done` high feeds that resistor
from `vdd`, so 1.2 to 1.32 uA of bench load was counted as supply current of the IP.

## Fix

The resistor is gone. In every mode something drives `cal_done` (the bridge, the held source or
the flop), so the net never floats.

# Comparator latch left half way

## What failed

The awake supply current read 41.2 uA at typ, about 20 uA above the sum of the blocks.

## Cause

The SR latch of `strongarm` holds its last decision, and with both of its inputs high a DC
solution has three answers. ngspice found the one half way (out and qb at 0.56 V), where the two
NAND gates and the buffer after them conduct, and a noiseless transient stays there.

## Fix

The held states of `benches/include/logic.spice` set the latch by `.ic` (out low), which the
transient's operating point uses. A `.nodeset` did not move the solution. The analyses that use a
plain operating point (`.ac`, `.noise`) still find the latch half way, which changes the supply
current but not the filter.
