# Reset test blind to an unreset index register

## What failed

A copy of `rtl/narif_cal.sv` with `bit_index` left out of the reset branch passed the Icarus reset
test with no unknown output. Every output stayed at 0 or 1 through the whole search, although the
search never ended.

## Cause

Icarus is optimistic about x in procedural code. A write to `code[bit_index]` with an unknown index
is dropped, and `if (bit_index == 3'd0)` with an unknown index takes the else branch, so code stays
at 10000, rep_rst is set again and cal_done never rises. No x reaches a port, so a reset test
that counts unknown outputs can't see such a register.

## Fix

Nothing was changed in the reset test. The cocotb bench compares every output with the planned
sequence at every clock, so the same copy gives 10528 failed checks there. You must read the two
figures of `logic` together, because `unknown_outputs` alone does not prove that every register is
reset.

## Runs

Each copy below was made outside the tree (`build/work/logic/mutants/`), with the rest of the
project unchanged, and run with `SIGNOFF_DIR=$PWD/run python3 -m narif.logic` from the copy. The
unchanged logic gives 0 and 0.

| change in the copy | failures | unknown_outputs |
|---|---|---|
| comparator decision inverted (`if (!cmp)`) | 3375 | 0 |
| chop toggled one clock late | 2229 | 0 |
| chop left out of reset | 201 | 648 |
| clock gate always enabled | 1066 | 0 |
| bias_en = wake during the search | 4687 | 276 |
| 7 settling clocks | 1535 | 0 |
| 9 ramp clocks | 8425 | 0 |
| reset made synchronous | 13506 | 672 |
| bit_index left out of reset | 10528 | 0 |
| cal_en held on after the search | 1566 | 0 |
| code reset to 00000 | 3007 | 0 |
