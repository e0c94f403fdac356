# Bound from wake to bias_en

## What failed

The first run of the calibration logic through the stock flow ended with a setup slack of
-480.58 ns at the slow corner. The worst path ran from the port `wake` through one buffer and a
NAND to `bias_en`, 0.38 ns in all. The constraints then bounded every path from `wake` and `rst_n`
with `set_max_delay 20`.

## Cause

`bias_en` also carries the output delay of every output, 500 ns for the analog side. OpenSTA
subtracts the output delay of the endpoint from a `set_max_delay` bound, so the 20 ns bound became
a required time of -480.2 ns. The repair after placement and after the clock tree could do nothing
about it and reported RSZ-0062 (unable to repair all setup violations) at each step.

## Fix

The bound from `wake` is written only to `bias_en`, as 20 ns plus the output delay, so that the
path inside the logic keeps exactly 20 ns. `rst_n` keeps its own 20 ns bound to the registers, which
have no output delay. Both inputs keep no hold check, because they change with no relation to
`clk`.

## Runs

Both runs take the logic from RTL through the kit's stock flow with `make -C $FLOW_HOME
DESIGN_CONFIG=flow/config.mk WORK_HOME=... finish`, on the routed design with the flow's extracted
parasitics. The first figure is from the flow's own final report (`6_finish.rpt`), which loads both
corners in one session. The second is from `python3 -m narif.flow`, which loads one corner's
Liberty at a time (`flow/slack.tcl`).

| constraints | worst setup slack, slow | worst path |
|---|---|---|
| 20 ns from `wake` to any endpoint | -480.58 ns | `wake` to `bias_en` |
| 20 ns plus the output delay from `wake` to `bias_en` | 19.23 ns | `rst_n` to the reset pin of `cycle[2]` |
