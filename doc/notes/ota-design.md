# Transconductor

The `ota` cell is a PMOS-input folded cascode. Each input device has its own tail, and an rppd
resistor between the two sources degenerates the pair. The NMOS and PMOS cascodes of each side are
regulated by their own boost amplifier, and a differential-difference pair holds the output common
mode at `vcm`. Every current is a copy of the bias diode's current I on `vbp`, so with `vbp` at
`vdd` the cell draws only leakage, and a detector on `vbp` then holds its internal nodes at the
rails. `cells/size_ota.py` derives the sizes from the kit's typical models and prints the numbers
behind them.

## Signal path

The tails are 6u/12.5u against the 6u/10u diode of `bias`, so each input device carries 0.8 I (0.59
uA at code 13). At that current the 44u/2u input devices sit in weak inversion with gm = 17.0 uS,
and the 108 kOhm resistor makes x = gm R/2 = 0.92. Gm is then gm/(2 (1 + x)) per side and follows
x/(1 + x), so the trim spans 0.72 to 1.23 of its code-13 value.

The folding nodes sit at `vrefn` (0.2 V above `vss`) and the PMOS cascode sources at `vrefp` (0.2 V
below `vdd`). Both references are self-cascodes on I/4, so they follow the corners by a difference
of two gate voltages. They still rise with the code, from 0.16 V at code 0 to 0.24 V at code 31.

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

`xdetect` (0.3u/2u on `vbp`) copies about I/4 while the bias ramps. `xdetect_pull`, an NMOS held
off, pulls `detect` down by its leakage alone (10 pA at slow_cold, 7 nA at fast_hot), which is 38
times the leakage and gate current that reach `detect` at slow_cold. Two inverters turn `detect`
into `asleep` and `awake`. Awake, `xdetect` sits in triode with `detect` at `vdd` and passes only
that leakage, so the detector draws no bias current in either state.

| rail | nodes | switch |
|---|---|---|
| `vss` | `vbn`, `vrefn_gate`, `vrefn`, `cmo`, `nbo`, `ncg_n`, `tailp`, `tailn`, `foldp`, `foldn`, `cmtaila`, `cmtailb`, `nbtailp`, `nbtailn`, `nbmirp`, `nbmirn`, `pbfoldp`, `pbfoldn` | NMOS 0.15u/0.13u, gate on `asleep` |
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

The bias holds `vbp` at `vdd` until its loop runs and then brings it down within about 0.3 us. The
switches open 220 to 690 ns after the enable edge (fast_hot at code 31 to slow_cold at code 0), once
`vbp` has covered 72 to 98 % of that swing and well before the bias current settles. The state they
leave has both cascodes off and the common-mode control at `vss`, so every loop starts in the
direction of its final state. From sleep the filter settles in 13.04 us at typ, against 12.98 us for
the cell without switches in the same testbench.

Going to sleep is slower. `xdetect_pull` discharges `detect` only by leakage, so the switches close
0.47 us after the bias stops at fast_hot, 11 us at typ and 290 us at slow_cold. Until then the nodes
drift as they did before, which affects neither the filter nor the operating point of a chip that
starts asleep.

Asleep the cell draws 0.07, 0.82 and 14.5 nA at slow_cold, typ and fast_hot (11.7 nA at fast_hot
without the switches).

## Results

All figures are from the schematic with the real `bias` cell, run with `signoff sim
signoff/narif.toml BENCH --corner CORNER`.

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| DC gain, code 0 / 13 / 31 (dB) | 79.5 / 79.4 / 78.3 | 83.3 / 82.0 / 80.3 | 73.0 / 73.0 / 65.1 |
| Gm per side at code 13 (uS) | 4.42 | 3.99 | 4.90 |
| CMFB phase margin, worst code (deg) | 67.8 | 72.9 | 61.9 |
| NMOS boost phase margin, worst code (deg) | 79.4 | 80.9 | 79.2 |
| PMOS boost phase margin, worst code (deg) | 74.9 | 76.9 | 72.6 |

The scratch decks in `build/work/ota` gave the remaining figures. Noise is input-referred for the
biquad from 100 Hz to 100 kHz at the code that puts its corner near 100 kHz. THD is that of one
transconductor with 100 mVpp differential input and its outputs held at `vcm`.

| figure | typ, code 13 | slow_cold, code 30 | fast_hot, code 3 |
|---|---|---|---|
| biquad corner (kHz) | 100.8 | 101.1 | 99.9 |
| noise, total (uVrms) | 101.4 | 102.3 | 106.8 |
| noise, white part (uVrms) | 94.3 | 92.9 | 101.0 |
| noise, flicker part (uVrms) | 37.3 | 42.8 | 34.6 |
| THD of one transconductor (dB) | -44.8 | -49.5 | -42.6 |

At typ the cell draws 2.36, 4.29 and 6.95 uA at codes 0, 13 and 31, and loads `vbp` with 1.4 pF.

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
| NMOS cascode at fast_hot, code 31 | `vrefn` rises to 0.31 V and the output common mode falls to 0.38 V, leaving the cascode in triode. The gain drops to 65.1 dB there. The search puts fast_hot near code 3. |
| output common mode | 0.38 V at fast_hot and 0.41 V at slow_cold, because the NMOS sinks' drain-induced barrier lowering moves the sink balance. |
| spare codes at slow_cold | about two, where the plan asked for four |
