# Noise sweep of the 25 kHz corner

The first `noise` run with the banks in swept `dec 20 100 25k`. A decade grid from 100 Hz has points
at 22.4 kHz and 25.1 kHz, so the sweep ended at 22.4 kHz, and the measurement code refused to
integrate up to 25 kHz ("the band lies outside the sweep"). No figure was printed.

The second `.noise` now runs to 30 kHz and the integral still stops at 25 kHz.
