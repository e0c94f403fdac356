* Narif biquad
.subckt biquad inp inn outp outn n1p n1n vcm vbp cm1o cm1c cm2o cm2c en bon bhold vdd vss

* node 1: input, damping and feedback transconductors
* Gq and Gfb take their inputs crossed, so they subtract.
Xgin inp inn n1p n1n vcm cm1o cm1c vbp nb_in nb_in pb_in pb_in en vdd vss ota
Xgq n1n n1p n1p n1n vcm cm1o cm1c vbp nb_q nb_q pb_q pb_q en vdd vss ota
Xgfb outn outp n1p n1n vcm cm1o cm1c vbp nb_fb nb_fb pb_fb pb_fb en vdd vss ota

* node 2: output integrator
Xg2 n1p n1n outp outn vcm cm2o cm2c vbp nb_2 nb_2 pb_2 pb_2 en vdd vss ota

* C1 and C2 sit in the capacitor array (caps) with Crep, one level up.
* C1/C2 sits 3% below one half, which brings Q back to 0.707 against the otas' excess phase.

* 25 kHz banks, three times each node's capacitance
* Their MIM is sized on the simulated fc25/fc at typ, not on 3 C, because the otas' excess phase
* lifts fc four times as much as fc25.
Xbank1 n1p n1n vcm bon bhold vss bank
Xbank2a outp outn vcm bon bhold vss bank
Xbank2b outp outn vcm bon bhold vss bank

* routes from the otas to the capacitor array, not drawn
XW1p n1p vss cparasitic c=30f
XW1n n1n vss cparasitic c=30f
XW2p outp vss cparasitic c=30f
XW2n outn vss cparasitic c=30f
.ends biquad
