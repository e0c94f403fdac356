# Bank size solver tolerance

The first `cells/size_bank.py` solved for the bank in farads with brentq's default absolute
tolerance of 2e-12. That is a fifteenth of the bank itself, so the solver stopped about 0.15% short
and the trial bank of 70.55 um halves already sat 0.2% above fc/4 on the capacitor ratio alone. The
excess phase that the script meant to correct for was then read as half its size.

The script now solves in picofarads. With 70.75 um halves the held `.ac` at typ and code 14 gives
fc25/fc = 0.24998.
