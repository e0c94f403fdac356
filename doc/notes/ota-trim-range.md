# Trim range

With 1:1 tails and a 28u/4u input pair in moderate inversion, gm grew with only about the 0.8th
power of the current. The trim then spanned 0.75 to 1.19 of the code-13 Gm. In the biquad code 31
gave 100.6 kHz at slow_cold, so that corner had no code to spare.

The tails are now 6u/12.5u (0.8 of the bias diode), and the input pair is 44u/2u, which reaches
gm = 17.0 uS in weak inversion at 0.59 uA. The span is 0.72 to 1.23, and the `.ac` corner at
slow_cold and code 31 is 102.0 kHz. Both runs are `.ac` sweeps of the biquad with the real `bias`
cell at slow_cold, code 31.
