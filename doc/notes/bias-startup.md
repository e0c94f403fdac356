# Start-up and wake of the bias

## Kick left on

A weaker kick into the NMOS cascode gate, with the detector on the NMOS gate, left the latch in
its not-started state. The kick stayed on for good and the observed tail current settled at
2.79 uA instead of 0.73 uA (`startup` deck at typ, scratch run). The detector carried about 50 nA
at the operating point, against 0.27 uA in the keeper, so only the overshoot of a strong kick had
ever flipped the latch.

The detector now sits on the NMOS cascode gate (`ncas`), which is 0.4 to 0.6 V once the loop runs.
At the operating point it carries 3.1 times the keeper's current at fast_hot and 5 to 11 times at
typ, slow_cold and the crossings (ss at 1.32 V and 70 C, ff at 1.14 V and 0 C).

## Slow wake

With the DAC on the loop's own gate node and `vbp` pulled down from vdd by the DAC current alone,
the tail current took 5.4 to 7.3 us to settle after a wake edge at typ with 4 pF on `vbp`. The
loop's gate node carried 500 um2 of gate, and a kick strong enough to overshoot it drove the DAC
far above its final current, so `vbp` fell below its final level and recovered only through the
diode's gm.

The fix has four parts:

- The DAC diodes get Iref through their own PMOS copy, off the loop.
- The kick pulls the PMOS gates down gently instead of lifting the NMOS side.
- `vbp` stays clamped to vdd, and the DAC apart from it, until the latch flips.
- A slew boost pulls `vbp` down until the diode takes about 0.15 uA, below the current of any code.

The wake then settles in 1.27 us at typ, 4.58 us at slow_cold and 3.67 us at fast_hot, with the
gate load of five transconductors (7 pF) on `vbp` (`startup` through `signoff sim`).

## Boost threshold at fast_hot

The first boost compared a 1/5 copy of the diode with a short NMOS sink on the loop's NMOS gate.
At fast_hot the sink's DIBL put the threshold near the code-0 current, so the boost stayed partly
on. I_dac at code 0 read 0.568 uA where 0.536 uA flowed through the DAC, and the DAC sweep showed a
DNL of 0.78 LSB.

The copy is now 2/5 of the diode and the sink has the length of the pair it mirrors (0.8u/16u, an
eighth of the pair's current). Code 0 carries at least 2.6 times the threshold at the three
corners, and the fast_hot DNL is back to 0.03 LSB.
