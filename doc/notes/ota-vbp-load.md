# Load on the bias line

The gates on `vbp` came to 3.2 pF per transconductor, measured as the AC current into `vbp` at
100 kHz and typ. Five transconductors would have put about 16 pF on the line, ten times what `bias`
was sized for.

The CMFB and NMOS-booster tails now mirror `vbtop`, and the two I/4 feeds are 1.5u/10u, so only the
input tails and those two feeds stay on `vbp`. The same measurement gives 1.4 pF.
