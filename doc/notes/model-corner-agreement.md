# Model against the transistors

The Verilog-A biquad (`model/narif_biquad.va`) holds four transconductors, each
i = Gm Vlim tanh(vid / Vlim) into an output resistance Rout per side, on C1 and C2 per side, wired
as the four `ota` instances of the biquad netlist. The `model` bench takes its parameters at the
corner that signoff gives it:

| parameter | source |
|---|---|
| code | the `.ac` search on the whole transistor circuit, as in the noise bench |
| Gm, Vlim | DC sweep of one extracted `ota` at that code, outputs held at vcm, tanh fitted over +-100 mV differential |
| Rout | real part of that cell's differential output admittance at 0.1 Hz, CMFB attached, inputs held |
| C1, C2 | the biquad's own capacitors in `.ac` under the corner's models, plus 3 ota outputs and 2 inputs on node 1 and 1 of each on node 2, from the cell's admittances at 100 kHz |

The ADC driver's 0.25 pF per side stays outside the model, in the bench, as in the transistor
fixture.

## What is seen

The model's corner reads about 1% below the transistors' at every corner. This stays inside the
specification's 3%, but it is systematic.

| corner | code | transistors (kHz) | model (kHz) | fc_err_pct |
|---|---|---|---|---|
| typ | 13 | 100.52 | 99.48 | 1.04 |
| slow_cold | 30 | 100.86 | 99.85 | 1.00 |
| fast_hot | 3 | 99.05 | 97.85 | 1.20 |

## Cause

The transconductor's Gm lags by about 0.58 deg at 100 kHz at typ (an `.ac` of the cell with
outputs held, Im/Re of the short-circuit Gm), as a pole near 9.9 MHz would. In a two-integrator
loop that lag raises Q, and the -3 dB frequency of a Butterworth section moves about as much as Q
does. The model has no excess phase, by design. A linear calculation of the biquad's nodal
equations with the typical parameters gives 99.06 kHz with the small-signal Gm and 100.46 kHz with
that pole added, against 100.52 kHz on the transistors.

The tanh fitted over +-100 mV gives a Gm 0.43% above the small-signal one (4.435 against
4.416 uS at typ), which takes part of the gap back. A fit over +-50 mV returns the small-signal Gm
and would put the model 1.45% below the transistors.

## Runs

Every figure comes from the extracted transconductor and the schematics of the other cells, with
`signoff sim signoff/narif.toml model --corner CORNER -j 1 --out build/sim/model_CORNER`. Each run
takes about 50 s of CPU, 40 s of it in the code search.
