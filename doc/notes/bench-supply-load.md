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
