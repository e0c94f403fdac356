# Leakage of the bank's hold switches

Asleep, the bank switches close and the hold switches open, so each hold switch stands off 0.4 V
from vcm to a plate that the sleeping otas hold at vss. The first bank drew its hold switches at
w=0.3u l=0.5u, on the assumption that a longer channel leaks less. At fast_hot the `supply` bench
then drew 13.5 nA from the vcm reference asleep, at either level of `fsel`. A single device at
that size and bias leaks 2.06 nA at ff and 70 C, so the six hold switches made about 12 nA of it.

The kit's short channels carry a halo implant that raises their threshold, so a longer device
leaks more. The hold switches are now w=0.3u l=0.13u, which leaks 0.15 nA at the same point, the
least of the sizes tried (0.17 nA at w=0.15u, 0.41 nA at l=0.18u, 2.06 nA at l=0.5u).
