# Bias generator

The `bias` cell sets the current of every transconductor. A beta multiplier on rppd makes a
reference current Iref, a 5-bit current DAC scales it, and the DAC current flows in a 6u/10u
diode-connected PMOS whose gate and drain are `vbp`. Every tail in the filter and the replica
mirrors `vbp`. `cells/size_bias.py` derives the sizes and prints the numbers behind them.

## Ports

| port | use |
|---|---|
| `vbp` | bias line, vdd less the diode's gate voltage (0.69 V at typ, code 13) |
| `en` | high to run; low puts the cell to sleep with `vbp` at vdd |
| `c4` .. `c0` | trim code k, `c4` the MSB, levels 0 and vdd |
| `vdd`, `vss` | supply |

## Reference

The PMOS pair of the beta multiplier (xmp1 and xmp2, K = 4) works near IC 0.3, close to the
transconductors' input pair, and xmp2 has its body on its own source. The loop then sets
I R = n UT (v(IC) - v(IC/4)), so the gm of a weak-inversion PMOS fed from `vbp` goes as 1/R of
rppd, as does the degeneration resistor of the pair. x = gm R/2 therefore stays put over the
corners, and what the trim still has to take is the spread of R and C. The current itself rises
with temperature (n UT/R).

An NMOS pair closes the loop. Both halves are cascoded, because their drains would otherwise sit at
0.24 V and 0.87 V, and the weak-inversion DIBL of the kit's NMOS moves a long device by 19% over
that step. The pair is 6.4u/16u, since the loop doubles its mismatch into Iref.

A third PMOS (xmp3, a copy of xmp1) feeds Iref to the DAC's own diodes. The DAC's 400 um2 of gate
thus stays off the loop, whose gate voltages are within 2% of their final values 0.7 us after a
wake edge at typ (1.1 us at slow_cold).

## DAC

I_dac = Inom (0.5 + k/31) with Inom = 2 Iref. The unit is a 0.4u/8u NMOS with a 0.4u/2u cascode at
Inom/62 (13 nA at typ). The fixed half of Inom is 31 units, the same as the DAC diode, and the bit
legs are 2, 4, 8, 16 and 32 units, each one device with fingers. A switch on the drain side of each
leg selects it, so the switches do not enter the mirror ratio. One more switch, driven by the
start-up latch, joins the DAC to `vbp` only once the reference runs, and cuts its leakage in sleep.

## Sleep, start-up and wake

With `en` low every gate is clamped to its rail: the PMOS gates and `vbp` to vdd, the NMOS gates
to vss. The cell then draws leakage only. The kick device's source (`kicksrc`) is held at vdd
too. Otherwise only the subthreshold tail of the kick device sets it, and about 1 pA moves it by
50 mV at slow_cold (see the note Held operating point at slow_cold).

A latch on node `startq` marks whether the reference runs. It is preset high in sleep, and a 54 fF
MIM to vdd lifts it with the supply at power-on. While it is high and `en` is high, a small NMOS
pulls the PMOS gates down and starts the loop. Once the loop runs, a detector on the NMOS cascode
gate discharges `startq` against a weak keeper, and the kick, the keeper and the detector all stop
conducting. Without the kick the reference does not start from a wake edge at typ or from a supply
ramp at slow_cold.

`vbp` is held at vdd until the latch flips. A slew boost then pulls `vbp` down with about 10 uA
while a 2/5 copy of the diode carries less than Iref/8, that is, until the diode takes about
0.15 uA. Code 0 needs 0.40 uA, so the boost always stops above the final level, and the DAC takes
`vbp` the rest of the way. The last part is set by the diode's gm and the load on `vbp`.

## Results

These are schematic runs with the kit's models, code 13 unless stated. The DAC figures come from
an `op` sweep of all 32 codes, the currents from 40 us transients, and the settling times from the
`startup` bench through `signoff sim`.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Iref in the loop (uA) | 0.391 | 0.318 | 0.500 |
| Inom, fit over 32 codes (uA) | 0.800 | 0.643 | 1.041 |
| I_dac at codes 0 / 13 / 31 (uA) | 0.400 / 0.735 / 1.200 | 0.322 / 0.591 / 0.964 | 0.523 / 0.958 / 1.559 |
| largest DNL, nominal (LSB) | 0.001 | 0.002 | 0.032 |
| x = gm R/2 of the ota pair | 0.920 | 0.909 | 0.927 |
| supply current, code 13 / 31 (uA) | 1.98 / 2.44 | 1.59 / 1.97 | 2.57 / 3.18 |
| supply current asleep (nA) | 1.6 | 0.2 | 22.3 |
| `startup` settle_us (us) | 4.60 | 5.57 | 4.00 |
| of which wake alone (us) | 1.27 | 4.58 | 3.67 |

x is taken for the input device of `ota` (44u/2u, body on its source) fed from a 6u/10u tail, with
its rppd sized for x = 0.92 at typ. From 1.14 V to 1.32 V at typ, I_dac moves by 1.1%.

A 30-sample mismatch run at typ (kit mismatch models, seeds 1 to 30) gave a sigma of 2.8% on
I_dac at code 13 and a DNL sigma of 0.27 LSB at the MSB step. The worst step of the 30 samples
had a DNL of -0.71 LSB, so every sample was monotonic.

After a code change the tail current settles within a quarter LSB in 0.33 us (13 to 14) and 1.5 us
(0 to 31) with 1.5 pF on `vbp`. With the 7 pF of five transconductors the same steps take 0.8 us
and 3.6 us, and 31 to 0 takes 5.7 us, because the diode's gm (7.7 uS at code 13) alone drives
the line.

## Bench `startup`

The bench feeds the supply through 0.5 Ohm and `en` and the code through the kit's buffers. `vbp`
carries the gate load of five transconductors as the `ota` cell has it (two 6u/12.5u tails and two
1.5u/10u mirrors each), with their drains held 0.4 V below the supply, and the top level's 150 fF
of wire. The observed current `iref` is the drain current of one tail. Three transients follow
each other: a supply ramp of 1 us with the wake pin tied to the supply, a ramp of 100 us, and a
5 ns wake edge with the supply up.

Each event's time in `startup_events.txt` is the end of its supply ramp, or the wake edge. The
reference cannot reach its final current before its supply does, and timed from the start of the
100 us ramp it settles after 70 to 84 us, when the supply passes 0.86 to 0.96 V. After that ramp
the current is already final, so the event reads 0.

The bench takes about 11 s of CPU at typ through `signoff sim`.

## Open items

| item | state |
|---|---|
| settling of `vbp` | the time constant is the load on `vbp` over the diode's gm, about 1 us with five transconductors. It dominates every settling time above. |
| supply ramp of 1 us at slow_cold | 5.6 us, the slowest event. The DAC diodes charge from Iref alone once the loop has started low on the ramp. |
| DNL at the MSB step | 0.27 LSB sigma. A larger unit would lower it at the cost of DAC gate area. |
