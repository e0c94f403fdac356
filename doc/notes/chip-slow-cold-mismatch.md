# Held operating point at slow_cold under mismatch

## What failed

`signoff sim signoff/narif.toml cal --corner slow_cold --samples 10 -j 8` on the extracted
transconductor at revision ef6375d gave no value in 6 of 10 samples. In samples 3, 5, 7, 9 and 10
the transient calibrated, and the operating point of the held `.ac` failed by dynamic and true gmin
stepping, source stepping and the transient fallback ("Timestep too small; trouble with node vcm",
NaN on every node). In sample 8 the operating point at the first time point failed the same way, so
the transient never started. That point is the chip asleep, because the logic's outputs are all
low before Icarus has run.

## Cause

The held deck of sample 3 (the sample's own deck with the held levels set and one `op`) fails
exactly like the bench. Dynamic gmin stepping reaches 1e-12 S on every node and then fails the last
step, the one without the stepping conductance. `itl1=1000` did not help. No node is weak: the
solutions with 1 TOhm and with 10 TOhm from every node to ground (`rshunt`) differ by at most
3.4 uV. With 100 GOhm the operating point failed again, so the result follows the solver's path and
not a missing conductance.

Cutting the deck apart located the path. Each row is the held `op` of sample 3 or 9:

| sample | deck | result |
|---|---|---|
| 3 | as run | fails |
| 3 | latch nodeset removed | fails |
| 3 | comparator removed | converges |
| 3 | `qb` of the comparator held at vdd by a source | converges |
| 9 | latch set in the circuit (attempt 1) | fails |
| 9 | as above, replica and comparator removed | converges |
| 9 | as above, comparator removed | converges |
| 9 | as above, with `rshunt=1e12` | converges, with `s1` of `repsw` at -1.06 V |

Two parts of the idle calibration path lead gmin stepping astray:

- The comparator's SR latch keeps its last decision once the strobe stops, so both of its states
  are operating points. The held `.nodeset` acts only in the first gmin step. At 1 mS per node the
  latch has no gain, and it regains it on the way down with nothing to choose its side, so Newton
  can end between the two states or diverge there. Mismatch moves the crossing, which is why the
  failing samples look random. The asleep chip at the first time point (sample 8) has the same free
  latch and no nodeset at all.
- The control gates of `repsw` are all at a rail when the replica is off, yet gmin stepping can
  carry them far off. In sample 9 the converged point with 1 TOhm shunts had `s1` at -1.06 V while
  the NMOS of its driver was fully on, which no device can hold. With 10 TOhm `s1` was 72 nV. From
  such a point the last step without shunts diverges.

The previous held states also set the latch to out low for every code. The last decision is out
high whenever the search clears bit 0 (even codes), so for those codes the held latch was not the
state that the transient reached.

## Fix

Attempt 1 sets the latch in the circuit. A PMOS of 1u/0.13u in the top, `xdecset`, pulls the
decision to vdd while `cal_en` is low, and is off for the whole search. It flips the latch against
the NAND's two series NMOS once the search is done, so the held and asleep states have one
operating point each. `cal` now records the comparator output (`cmp`) with the logic levels, and
the held `.ic` and `.nodeset` of the latch take that level (`held_cmp`, 1 by default).

Attempt 2 keeps attempt 1 and adds a `.nodeset` on every node of the replica switches and the
comparator, at the levels of the finished search (replica off, `rep_rst`, `chop` and `strobe`
low, decision from `held_cmp`). It is in `benches/include/logic.spice` and applies to every held
state with `cal_en` low. A nodeset only starts Newton, so the solution is still solved for, and it
is the one that the transient reached.

## Runs

Attempt 1 was run on scratch copies of the stored decks of the ef6375d run
(`build/sim/lead_mc2_slow_cold/spec/cal/slow_cold_sample_K/run.sp` and its `cells.spice`), with
`xdecset` added and the old latch `.ic` and `.nodeset` removed, by `ngspice -b` with the start-up
file that signoff writes. Attempt 2 was run on the same decks with the top and the logic include
of this revision. Every figure is from the extracted transconductor with the other blocks from
their schematics.

| sample | code | before | attempt 1 | attempt 2, held deck | attempt 2, signoff |
|---|---|---|---|---|---|
| 3 | 31 | no operating point | converges | converges | 99.12 kHz |
| 5 | 29 | no operating point | fails | converges | 100.61 kHz |
| 7 | 31 | no operating point | converges | converges | 100.12 kHz |
| 8 | 30 | first time point fails | first time point passes | not run | 101.65 kHz |
| 9 | 31 | no operating point | fails | converges | 101.47 kHz |
| 10 | 31 | no operating point | converges | converges | 100.22 kHz |

The signoff column is `signoff sim signoff/narif.toml cal --corner slow_cold --samples 10 -j 2
--out build/sim/slowcold_mc`, which gave a value in every sample, 98.99 to 101.65 kHz (code 29 to
31), and 100.84 kHz at code 30 without mismatch. Samples 1, 2, 4 and 6 gave the same codes and
corners as before (98.99, 100.21, 101.47 and 101.23 kHz). In every run `cal_levels.txt` ends with
`cmp` at vdd, so the PMOS flipped the latch where the last decision was low. Every held `.ac`
operating point converged by dynamic gmin stepping. The operating point at the first time point
(logic in reset) still converged only through the transient fallback in the nominal run and in
samples 1 to 5, 8 and 10, as it did before at slow_cold.

The other benches on the new top and logic include, each with `signoff sim signoff/narif.toml
BENCH --corner CORNER -j 1` (`--samples 0` for `cal`):

| bench | corner | figure | limit |
|---|---|---|---|
| `cal` | typ | code 14, 102.11 kHz | 95 to 105 kHz |
| `cal` | fast_hot | code 4, 102.00 kHz | 95 to 105 kHz |
| `supply` | fast_hot | pd_ua 0.644 uA, active_ua 17.80 uA | 1 uA, 180 uA |
| `startup` | slow_cold | 5.83 us, output 17.43 us | 20 us, 25 us |
| `noise` | slow_cold | 102.98 uVrms | 150 uVrms |
| `wake` | slow_cold | 14.82 us, 14.80 us from sleep, sleep entry 4.65 ns | 25 us |

These match the CI figures of the previous revision. Codes 14 and 4 end the search on a high decision,
so at typ and fast_hot the PMOS did not have to flip the latch in these runs.

Six samples of ten land at code 31, so slow_cold keeps no spare code under mismatch.

## First time point of the calibration

With the comparator's decision set by `xdecset`, the first operating point of `cal` at slow_cold
(logic outputs still low before Icarus runs, so the replica is off) converged only through the
transient fallback in the CI run of ef8d940, where it had converged by gmin stepping before. The
same replica and comparator nodeset now applies there too, because those levels are the ones the
circuit has at that point. `signoff sim signoff/narif.toml cal --corner slow_cold --samples 0 -j 1`
then converged by dynamic gmin stepping and gave the same 100.84 kHz at code 30. At typ it gave
102.11 kHz at code 14, as before.
