# Record decks left behind by the trim centring

## What was seen

After the bias current was raised, `cal` lands at code 11 at typ, but the first run of the
mode-change record still held code 14, which the deck typed in by hand. It gave 35.00 us and
8.09 us for the settling after fsel rises and falls, on a code that typ no longer reaches. The
first drift runs stopped at once with an unknown subcircuit `bank`, because the records'
configuration listed the cells from before the banks.

## Cause

Both decks sit outside CI, so nothing ran them when the netlists and the landing code moved.

## Fix

`benches/blocks/mode_change.sp` holds code 11 and says so, and `doc/records/mode_change.md` comes
from that run (36.98 us and 8.63 us). `benches/records/records.toml` lists `bank` with the other
cells. A record deck that holds a code must be run again whenever the trim moves.
