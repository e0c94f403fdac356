# Sleep leakage through the top-source bias

With `vbp` at `vdd`, one transconductor drew 45 nA at fast_hot. The NMOS that fed the `vbtop` diode
had its gate on `vbn`, which sits near 0 V asleep but only 0.22 V awake. Its leakage of about
3 nA at 70 C kept `vbtop` below `vdd`, and the four-to-one top sources multiplied it into the
output branches.

That NMOS and the one feeding `vrefp` are now copies of the `vrefn` self-cascode. Its narrow, long
bottom device carries I/4 with the gate near 0.4 V awake, and leaks far less with the gate at 0 V. A
transient of 200 us at fast_hot with `vbp` held at `vdd` gives 12 nA per transconductor.
