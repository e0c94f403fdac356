# Mirror ratios and finger width

The first operating point of the transconductor put its outputs at 0.04 V. The fixed sinks, one
18u/10u device each on the 3u/10u diode `vbn`, carried 2.1 times their share. The kit's NMOS model
has a strong width effect, and an 18u single finger does not behave like six 3u fingers.

Every ratio now uses equal fingers (`ng`), so the sinks are 3u fingers of the `vbn` diode and the
top sources are 6u fingers of the `vbtop` diode. An ngspice operating point at typ of the 3u/10u
diode at 0.184 uA against an 18u/10u mirror shows the difference. The single 18u finger gives
2.32 uA, while `ng=6` gives 1.09 uA, 1% from the ideal ratio.
