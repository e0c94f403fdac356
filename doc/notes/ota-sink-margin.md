# Sink margin at the lowest code

## What is seen

With the bias current lifted for the trim centring, fast_hot lands at code 2. There the sinks below
the folding nodes had 24.8 mV of margin (vds less the model's saturation voltage) on the drawn cell,
and 17.9 mV at ff with wcs passives, from `ota_gain` with `--at code=2`. The boosted cascode shields
the output, but mismatch and booster offset can take a sink into triode there.

## Cause

The folding nodes sit about 7 mV below `vrefn`, which the NMOS boosters copy. `vrefn` comes from a
self-cascode on I/4 whose bottom was 3u/15u, set so the NMOS cascodes kept 50 mV at code 31. At low
codes `vrefn` falls faster than the sinks' saturation voltage, so the sinks lose their room where
the current is least.

## Fix

The bottom of the `vrefn` self-cascode is now 3u/27.5u, which lifts `vrefn` by about 30 mV. The
sizing script (`cells/size_ota.py`) now checks the sinks at the lowest code that any corner lands on
and the cascodes at each corner's highest, instead of codes 0 and 31 at every corner.

| run | bias resistor | code | sink | NMOS cascode |
|---|---|---|---|---|
| fast_hot, vrefn bottom 3u/15u | 234u | 2 | 24.8 mV | 102.1 mV |
| ff_wcs, 3u/15u | 234u | 2 | 17.9 mV | 111.8 mV |
| fast_hot, 3u/25u, schematic | 234u | 2 | 49.7 mV | 73.9 mV |
| ff_wcs, 3u/25u, schematic | 234u | 30 | 77.1 mV | 31.8 mV |
| fast_hot, 3u/27.5u | 234u | 2 | 55.0 mV | 67.9 mV |
| ff_wcs, 3u/27.5u | 234u | 30 | 84.0 mV | 24.1 mV |
| slow_cold, 3u/27.5u | 234u | 25 | 44.6 mV | 148.5 mV |
| fast_hot, 3u/27.5u | 228u | 2 | 56.2 mV | 66.3 mV |
| typ, 3u/27.5u | 228u | 2 | 55.5 mV | 113.6 mV |
| ff_wcs, 3u/27.5u | 228u | 29 | 84.2 mV | 23.7 mV |
| slow_cold, 3u/27.5u | 228u | 26 | 45.5 mV | 146.6 mV |
| fast_hot_low, 3u/27.5u | 228u | 2 | 55.5 mV | 67.3 mV |
| ss_bcs, 3u/27.5u | 228u | 2 | 35.8 mV | 165.3 mV |

The runs are `signoff sim signoff/narif.toml ota_gain --corner CORNER --at code=N --samples 0 -j 1`,
and `benches/blocks/blocks.toml` for ff_wcs, fast_hot_low and ss_bcs, on the drawn cell unless marked
schematic. The bias resistor of 228u is the final one (note "Trim centring"), and the fast_hot row
at 228u is what the row `sink_margin` reads.

The NMOS cascodes pay for it at the top of the trim, where ff with wcs passives lands: 24 mV at code
29, still saturated, with 74.2 dB of gain.

## Status

Met at fast_hot and fast_hot_low, open on slow transistors. Slow transistors at 0 C with bcs
passives (ss_bcs) also land at code 2, and there the sinks keep 35.8 mV. At slow_cold they keep
45.5 mV at code 26. `vrefn` is lowest on slow, cold transistors while the sinks' saturation voltage
is not, so no length of the bottom serves both ends: the estimate of the sizing script gives about
3 mV more at ss_bcs for each 2.5u, and the cascodes at ff_wcs lose about 7 mV for the same step.
The next step is a `vrefn` generator that follows the sinks, or sinks of lower saturation voltage
with their bias unit, and neither was tried. The row `sink_margin` holds fast_hot at code 2.
