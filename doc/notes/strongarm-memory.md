# Comparator decisions pulled by the last one

## What failed

In the whole circuit at typ the search ended at code 15 and 104.0 kHz, where the filter alone
gives 100.8 kHz at code 13. At the strobes of codes 14 and 15 the plates stood 1.9 mV and 4.2 mV
apart in the direction that should clear the bit, and the comparator kept it. The block deck
`strongarm_decide.sp` did not show it.

## Cause

The input pair's drains (pp, pn) have no reset switch. Between strobes they discharge only through
the latch PMOS, so the previous decision leaves them apart: 0.243 V against 0.167 V at the strobe
of code 14, 11 us after the last decision. That imbalance acts as an offset of several millivolts
in the direction of the last decision. The block deck strobes 1.3 us after the opposite decision,
when the imbalance is still small and helps rather than hinders.

## Fix

An NMOS switch between pp and pn (0.3u/0.13u) is on while clk is low. It evens the two nodes out
without clamping them to ground. `signoff sim signoff/narif.toml cal --corner typ --samples 0`
then ends at code 13 with 100.78 kHz, and `strongarm_decide.sp` at typ still shows no wrong
decision with a 20 ns decision time for 1 mV.
