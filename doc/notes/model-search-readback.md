# Reading back the searched code

## What failed

The first `model` bench read the code that the `.ac` search left applied with
`let level = @vheld_code$bit[dc]` inside a `foreach` loop. ngspice 45 ended with a segmentation
fault (exit status 139) right after the search, before it wrote the code or the final response, so
the bench gave no value at typ.

## Cause

The crash comes from the variable inside the device parameter reference. A deck with the same line
and no search crashed the same way in 5 s, and `print @vheld_code3[dc]` with the name written out
worked. Where in ngspice it fails was not traced.

## Fix

The reference is written `@vheld_code{$bit}[dc]`, the braced form that `ota_gain.sp` already uses
in its file names. The same deck then wrote `code0` to `code4` and the bench ran to the end. The
bench treats any exit status other than zero, and any ngspice error line, as a failed run, so such
a crash can never pass as a result.

## Runs

`signoff sim signoff/narif.toml model --corner typ -j 1` (then slow_cold and fast_hot) with the
fix gave the figures in the note Model against the transistors.
