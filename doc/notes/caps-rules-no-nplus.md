# Latch-up rule on a cell without N+

`scripts/kit_rules.py` stops on the capacitor array with "LU.b: no N+ area outside a well, so the
layer map or the file is wrong", because the array holds no transistor. The check guards against a
wrong layer map, and the array has only MIM, metal and one substrate tie. `make rules`, and with it
`make layout` and `make all`, therefore stop at `build/layout/caps.gds` until the script treats a
cell with no N+ area as having nothing to tie.
