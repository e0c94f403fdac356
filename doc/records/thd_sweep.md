# THD against amplitude, on the model

Every figure here comes from the Verilog-A biquad (`model/narif_biquad.va`), not from the transistors. It was written by `python -m narif.model.records thd-sweep doc/records/thd_sweep.md` (`make thd-sweep`).

At each corner the model's parameters come from the same block simulations as the `model` bench, run by the record itself at that corner: the `.ac` code search on the transistor biquad, a DC sweep and `.ac` of one extracted transconductor at that code (the tanh fitted over +-100 mV differential), and the biquad's capacitors under the corner's models with the transconductors' terminal capacitances added. The input is a differential sine at 10 kHz through 1 kOhm per side, the output is loaded with 0.25 pF per side, and THD takes harmonics 2 to 10 of the last 4 of 5 cycles.

The model holds only the tanh of each transconductor, so its THD is that of the transconductors' compression alone. The floor row is the same run with a linear model (Vlim = 100 V) at the largest input, and bounds the integration error.

## Corners

| corner | process, supply, temperature, passives |
|---|---|
| typ | tt, 1.2 V, 27 C |
| slow_cold | ss, 1.14 V, 0 C, res wcs, cap wcs |
| fast_hot | ff, 1.32 V, 70 C, res bcs, cap bcs |

## Parameters

| corner | code | Gm (uS) | Vlim (mV) | Rout (MOhm) | C1 (pF) | C2 (pF) | fc, model (kHz) | fc, transistors (kHz) |
|---|---|---|---|---|---|---|---|---|
| typ | 13 | 4.4353 | 174.9 | 1349 | 10.216 | 19.814 | 99.48 | 100.52 |
| slow_cold | 30 | 4.8787 | 231.2 | 1154 | 11.125 | 21.739 | 99.85 | 100.86 |
| fast_hot | 3 | 3.9448 | 154.3 | 1217 | 9.309 | 17.889 | 97.85 | 99.05 |

## THD (dB)

| amplitude (mVpp) | typ | slow_cold | fast_hot |
|---|---|---|---|
| 10 | -90.80 | -95.68 | -88.48 |
| 20 | -78.75 | -83.64 | -76.43 |
| 30 | -71.70 | -76.59 | -69.38 |
| 50 | -62.81 | -67.70 | -60.47 |
| 70 | -56.93 | -61.84 | -54.59 |
| 100 | -50.67 | -55.60 | -48.31 |
| 150 | -43.46 | -48.47 | -41.07 |
| 200 | -38.26 | -43.34 | -35.83 |
| 250 | -34.16 | -39.31 | -31.71 |
| 300 | -30.78 | -35.98 | -28.34 |
| 350 | -27.93 | -33.13 | -25.55 |
| 400 | -25.51 | -30.66 | -23.22 |
| floor | -137.0 | -137.0 | -136.9 |
