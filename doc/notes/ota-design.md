# Transconductor

The `ota` cell is a PMOS-input folded cascode. Each input device has its own tail, and an rppd
resistor between the two sources degenerates the pair. The NMOS and PMOS cascodes of each side are
regulated by their own boost amplifier, and a differential-difference pair holds the output common
mode at `vcm`. Every current is a copy of the bias diode's current I on `vbp`, so with `vbp` at
`vdd` the cell draws only leakage, and its `en` port then holds its internal nodes at the rails.
`cells/size_ota.py` derives the sizes from the kit's models and prints the numbers behind them.

## Signal path

The tails are 6u/12.5u against the 6u/10u diode of `bias`, so each input device carries 0.8 I (0.59
uA at code 13). At that current the 44u/2u input devices sit in weak inversion with gm = 17.0 uS,
and the 108 kOhm resistor makes x = gm R/2 = 0.92. Gm is then gm/(2 (1 + x)) per side and follows
x/(1 + x), so the trim spans 0.72 to 1.23 of its code-13 value.

The folding nodes sit at `vrefn` and the PMOS cascode sources at `vrefp` (0.2 V below `vdd`). Both
references are self-cascodes on I/4. The `vrefn` self-cascode has a moderate-inversion bottom under a
wide weak-inversion top, so it moves little with the code: 0.15 to 0.18 V at typ, 0.13 to 0.15 V at
slow_cold and 0.16 to 0.21 V at fast_hot over codes 0 to 31. That keeps the NMOS cascodes at least
59 mV beyond saturation at code 31 and the sinks at least 12 mV at code 0 (see the note Cascode
headroom at code 31). `vrefp` rises from 0.16 V at code 0 to 0.23 V at code 31, and the PMOS cascodes
keep more than 0.3 V. A second self-cascode with a strong-inversion bottom is the mirror reference
(`copy_gate`) for the NMOS copies that feed `vbtop`, `vrefp` and the PMOS-booster tails.

Each sink has a fixed part (I, on `vbn`) and a part under common-mode control (0.5 I, on `cmc`). The
top sources carry 0.75 I. Keeping the controlled part small keeps the CMFB loop gain low enough for
the pole on `cmc`, which the three transconductors of node 1 share.

## Boost amplifiers

The NMOS cascodes are boosted by PMOS-input amplifiers with a mirror load. The PMOS cascodes need an
NMOS input near `vdd`, where a plain mirror load leaves the output no room above the input sources,
so their amplifiers fold the output through a second mirror. A 100 fF MIM on every booster output
puts the loop crossover near 1.5 MHz, below the fold-node and mirror poles. The outp-side boosters
drive `nbo` and `pbo`, and the biquad joins them to `ncg` and `pcg`. The outn-side loops are closed
inside the cell.

## Power-down

With `vbp` at `vdd` every current source of the cell is off, and a node between off devices is set
by nothing but leakage, a few femtoamperes at slow_cold. ngspice then finds no operating point for
the asleep chip (see the note Operating point of a powered-down transconductor). The cell therefore
holds its internal nodes at a rail until bias current flows again.

The port `en` is the buffered `bias_en` (`cal_en` in the replica), a logic level that is high while
the cell runs. One inverter turns it into `asleep` and a second into `awake`, which drive the pins.

| rail | nodes | switch |
|---|---|---|
| `vss` | `vbn`, `copy_gate`, `copy_mid`, `vrefn_gate`, `vrefn`, `cmo`, `nbo`, `ncg_n`, `tailp`, `tailn`, `foldp`, `foldn`, `cmtaila`, `cmtailb`, `nbtailp`, `nbtailn`, `nbmirp`, `nbmirn`, `pbfoldp`, `pbfoldn` | NMOS 0.15u/0.13u, gate on `asleep` |
| `vss` through `awake` | `outp`, `outn` | NMOS 0.15u/0.13u, gate on `asleep`, source on `awake` |
| `vdd` | `vrefp_gate`, `vrefp`, `mb4`, `pbo`, `pcg_n`, `topp`, `topn`, `pbtailp`, `pbtailn`, `pbtailmp`, `pbtailmn`, `pbloadp`, `pbloadn`, `pbloadrp`, `pbloadrn` | PMOS 0.15u/0.3u, gate on `awake` |

Both cascodes are off and the outputs sit at `vss`, so no switch closes a path between the rails.
The PMOS-booster loads, tails and references all sit at `vdd`, so its input devices have no voltage
across them. `vbtop` and `mb3` are left on the `vbtop` diode, about 0.1 V below `vdd`, because at
`vdd` the top-source gates took 0.4 us longer to come down through I/4 at wake.

The output switches return to `awake` instead of `vss`. Awake, their gate then sits 0.4 V below
their source, and at fast_hot each one leaks 0.03 pA and conducts 0.3 pS. A switch to `vss` leaks
0.17 nA and conducts 0.15 nS there, which took 0.26 dB off the DC gain. Every other switch sits on a
node whose impedance is low or inside a loop, and its leakage moves no figure.

When `bias_en` falls, the pins close within about 1 ns of the enable edge at every corner, while
the bias pulls `vbp` to `vdd`. At wake they open with the edge, and the bias holds `vbp` at `vdd`
for about 0.3 us more until its loop runs. The nodes keep their rail levels on their own capacitance
for that time. The state they leave has both cascodes off and the common-mode control at `vss`, so
every loop starts in the direction of its final state. The note Sleep entry from a logic level has
the runs.

Asleep the cell draws 0.08, 0.89 and 15.3 nA at slow_cold, typ and fast_hot. About 0.7 nA of that
at fast_hot is `xmb5`, whose gate sits on `vbtop`, and 3 nA are the switches.

## Results

All figures are from the schematic with the real `bias` cell, run with `signoff sim
signoff/narif.toml BENCH --corner CORNER -j 1` on the cell with `en` and the `vrefn` self-cascode of
its own. The note Cascode headroom at code 31 has the crossings.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| DC gain, code 0 / 13 / 31 (dB) | 79.4 / 79.1 / 77.9 | 83.0 / 81.6 / 79.8 | 72.7 / 73.9 / 74.0 |
| Gm per side at code 13 (uS) | 4.42 | 3.99 | 4.90 |
| NMOS cascode vds - vdss at code 31 (mV) | 116 | 170 | 59 |
| CMFB phase margin, worst code (deg) | 69.2 | 74.4 | 63.2 |
| NMOS boost phase margin, worst code (deg) | 79.7 | 81.1 | 78.1 |
| PMOS boost phase margin, worst code (deg) | 74.9 | 76.9 | 72.6 |

The scratch decks in `build/work/ota` gave the remaining figures, on the cell as it was before the
`en` port and the `vrefn` self-cascode. Noise is input-referred for the biquad from 100 Hz to 100 kHz
at the code that puts its corner near 100 kHz. THD is that of one transconductor with 100 mVpp
differential input and its outputs held at `vcm`.

| figure | typ, code 13 | slow_cold, code 30 | fast_hot, code 3 |
|---|---|---|---|
| biquad corner (kHz) | 100.8 | 101.1 | 99.9 |
| noise, total (uVrms) | 101.4 | 102.3 | 106.8 |
| noise, white part (uVrms) | 94.3 | 92.9 | 101.0 |
| noise, flicker part (uVrms) | 37.3 | 42.8 | 34.6 |
| THD of one transconductor (dB) | -44.8 | -49.5 | -42.6 |

At typ the cell draws 4.50 uA at code 13 (`cells/size_ota.py`). Before the `vrefn` feed was added it
drew 2.36, 4.29 and 6.95 uA at codes 0, 13 and 31 and loaded `vbp` with 1.4 pF. The `vrefn` feed adds
0.25 I and one 6u/5u gate on `vbtop`, and leaves the load on `vbp` alone.

## Trim range

At code 13 the biquad's corner is 100.8 kHz at typ, 83.0 kHz at slow_cold and 124.0 kHz at fast_hot.
Code 31 lifts slow_cold to 102.0 kHz and code 0 takes fast_hot down to 89.5 kHz. The search
therefore lands near code 30 at slow_cold with about two codes to spare, and near code 3 at fast_hot
with about five.

## Benches

`ota_gain` holds one transconductor open loop with 1e15 H from each output to the opposite input,
and AC-couples a 1 kOhm source to the inputs through 1 F, so the loop is closed at DC only. The
output carries node 2 of the biquad and the input of a second transconductor. The sweep starts at 1
mHz because the output pole lies between 3 and 50 Hz. A second copy, with its outputs held at `vcm`
by 0 V sources, gives the short-circuit Gm.

`stab` breaks the three CMFB loops of node 1 in the biquad together, and the outp-side boost loops
of one transconductor in the `ota_gain` setting. Each of the three circuits has its own `bias`. The
sweep starts at 100 Hz. Below a few hundred hertz the open integrator's own output resistance lowers
the boost loop gain toward 0 dB, with the phase near zero. In the filter the nodes sit at about
1/Gm, and that region does not exist. Each bench takes under 40 s of CPU at typ.

## Open items

| item | state |
|---|---|
| flicker part of the noise | 35 to 43 uVrms against the 30 uVrms budget. The top sources and the sinks give most of it. The 150 uVrms limit holds. |
| sinks at code 0 | 12 to 20 mV of vds - vdss at code 0 on the fast and slow corners, 26 mV at fast_hot and code 4, where the search lands. The gain at code 0 moved by less than 0.5 dB. |
| output common mode | 0.39 V at fast_hot and 0.41 V at slow_cold, because the NMOS sinks' drain-induced barrier lowering moves the sink balance. |
| spare codes | about two at slow_cold, where the plan asked for four. At ff with wcs passives the search ends at code 31 (101.92 kHz). |
