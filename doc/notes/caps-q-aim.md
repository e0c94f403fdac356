# Q with every block drawn

With the transconductor, the capacitor array, the bank and the comparator drawn, the calibration
bench gave Q = 0.71073 at fast_hot, above the 0.7106 of the Q row, with 0.70439 at slow_cold and
0.7073 at typ. The array had aimed C1/C2 0.095% above the square MIMs that it replaced, which
lifted Q by half of that, and the drawn transconductor moved the corners' spread slightly upwards.

Fix: Q goes as the square root of C1/C2, so `cells/size_caps.py` now aims C1/C2 0.05% below
those MIMs. Its search picked a unit of 6.71 um and 366 units, and the extracted array gives
C1/C2 = 0.47068 at typ, 0.17% below the earlier array. With the drawn bias as well, the calibration
bench gives Q = 0.70387, 0.70684 and 0.71025 at slow_cold, typ and fast_hot (`signoff sim
signoff/narif.toml cal --samples 0` at each corner). The corners' spread of Q is 0.90% against the
row's 0.99%, so the margin is thin at both ends.
