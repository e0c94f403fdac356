# Boost loop phase margin

Without compensation the NMOS boost loop crossed over near 8 MHz with 50 to 57 deg of margin, and
the PMOS loop near 4 MHz with 49 deg, at typ. The fold node pole (about 25 MHz) and the mirror
pole inside each booster (about 9 MHz) were both too close to the crossover.

A 100 fF MIM (8u by 8u) on every booster output moves the crossovers to 0.8 to 2.5 MHz. The
`stab` bench now reads 79 to 81 deg for the NMOS loops and 73 to 77 deg for the PMOS loops over the
three corners and codes 0, 13 and 31.
