# Trim range on the model

The trim-search record (`doc/records/trim_search.md`, `make trim-search`) runs the 5-bit search on
the model at each corner, with every transconductor's Gm multiplied by one scale factor from 0.70
to 1.36. The search clears each bit for which the ideal replica's ramp passes 144 mV, and the
model's corner is then taken at the code it lands on.

## What the record shows

| corner | code at scale 1 | scale range within 5% | within 3% | end of the trim |
|---|---|---|---|---|
| typ | 13 | 0.80 to 1.36 | 0.80 to 1.28 | code 31 at 0.80 and below, code 0 at 1.36 |
| slow_cold | 29 | 0.96 to 1.36 | 0.98 to 1.36 | code 31 at 0.98 and below |
| fast_hot | 3 | 0.70 to 1.18 | 0.98 to 1.00 | code 0 at 1.10 and above |

At slow_cold the code reaches 31 when Gm is only 2% below the corner's, so the low side keeps
about two codes, not the four of the plan. The corner of the model at code 31 is 100.6 kHz there,
and the transistors read about 1% higher (note Model against the transistors). At fast_hot one code
moves the corner by about 3%, and the landed corners spread from -3.3% to -0.9% of 100 kHz over
the scales that keep the code off 0.

## Cause

The span is set by the bias DAC, 0.72 to 1.23 of the code-13 Gm (note Trim range). At slow_cold
the model's corner is 99.85 kHz at code 30 and 100.6 kHz at code 31 (Gm 4.88 and 4.92 uS), so one
code stands between the corner and the end of the DAC.

The model's search also lands low. Its replica is an ideal integrator, so it has none of the chop
loss and preload error that the threshold of 144 mV takes into account, and its ramp is slightly
larger than the transistor replica's. It lands one code below the transistor calibration at every
corner (13, 29 and 3 against 14, 30 and 4 in the Results section of the README).

## Status

Recorded only. The ends of the trim range at slow_cold and fast_hot are a design question for the
bias DAC and the transconductor, and no cell was changed here.
