# NMOS mirror of the bias

## What failed

In the first cut the NMOS pair of the beta multiplier and the DAC units were plain 0.4u/8u units
without cascodes. At typ the two halves of the loop carried 0.655 uA and 0.549 uA where they should
carry the same current (`op` of the cell, code 13).

Once cascoded, the pair was made small (1.6u/4u) to keep the loop fast. A 20-sample mismatch run at
typ then gave a sigma of 11% on I_dac at code 13. At that spread the search would use up the spare
codes at one end of the trim range within 3 sigma.

## Cause

The kit's NMOS in weak inversion has a strong DIBL even at long channel lengths. A 0.4u/8u device
at 0.2 V on the gate carries 19% more at 0.7 V on the drain than at 0.2 V (16u: 14.5%). The diode
half of the pair sat at 0.20 V and the other half at 0.73 V.

The loop passes the pair's mismatch into Iref about twice over, and a 6.4 um2 device has 1.5 mV
of threshold sigma.

## Fix

Every NMOS half and every DAC leg has its own cascode, biased by a diode-connected cascode on top
of its diode, so all bottom devices sit at the diode's drain voltage. The halves now carry
0.392 uA and 0.391 uA, and the DAC's nominal DNL is under 0.002 LSB at typ and slow_cold (0.03 LSB
at fast_hot, from leakage of the off legs).

The pair is now 6.4u/16u with `ng=4` (102 um2). The same mismatch run with 30 samples gives 2.8%.
The DAC diodes are fed by their own PMOS copy, so the DAC's gate area stays off the loop.
