# Q of the biquad

With C2 = 2 C1 (10 pF and 20 pF per side) the calibrated response was not Butterworth. A
second-order low-pass fitted to the `.ac` of `cal` gave Q = 0.7177 at typ, 0.7149 at slow_cold and
0.7210 at fast_hot, 1.5% to 2% above 0.7071. Q is sqrt(C1/C2) only for ideal integrators. Node 1
carries three ota outputs and two ota inputs, and the excess phase of each integrator adds to the
damping loop, so the real ratio and phase both lift Q.

C1/C2 is now scaled by 0.970 with C1 C2 kept, so that the centre of the three corners lands on
0.7071 and fc stays put (`netlists/size_biquad.py`). The grounded MIMs of the common-mode loops
are unchanged, node 1's at three times node 2's. The floating halves went from 32.8 um to 32.4 um
on node 1 and from 55.45 um to 55.9 um on node 2, so C1 is 9.85 pF and C2 is 20.3 pF per side.

| corner | code | fc before | fc after | Q before | Q after |
|---|---|---|---|---|---|
| typ | 14 | 102.11 kHz | 100.62 kHz | 0.7177 | 0.7065 |
| slow_cold | 30 | | 99.34 kHz | 0.7149 | 0.7038 |
| fast_hot | 4 | | 100.54 kHz | 0.7210 | 0.7098 |

The figures after come from `signoff sim signoff/narif.toml cal --corner CORNER --samples 0 -j 1`
on two revisions of the 25 kHz corner work, after and before the change, which were later squashed
into b539276. The slow_cold and fast_hot Q before come from the held `.ac` of the same netlist at codes 30 and 4.
Q is |H| = K/sqrt((1 - (f/f0)^2)^2 + (f/(f0 Q))^2) fitted to `cal_ac.txt` up to three times fc.
The calibration itself is unchanged, because the replica sets the code, so the lower fc is the
corner's own shape. The spread over the corners is 0.85%, so the limit of 0.5% either side of
0.7071 leaves little room at slow_cold.
