# Held operating point at slow_cold

## What failed

At slow_cold the code searches of `thd` and `noise` lost their first point. That point holds code 16
(bit 4 alone) with the replica and comparator off and runs `.ac`. Its operating point failed:
dynamic and true gmin stepping, source stepping and the transient operating point, which stopped
with "Timestep too small; trouble with node vcm" and NaN on every node. The same held deck
converged at codes 0, 8, 15, 17, 24 and 31. At code 16 it converged with `reltol=1e-3` to the point
of its neighbours (`outp` 0.41232 V), and failed with `gmin=1e-15`. The asleep chip at code 16 at
slow_cold failed the same way.

## Cause

With `set ngdebug`, dynamic gmin stepping at code 16 reached 1e-12 S on every node and then failed
the last step, the one without the stepping conductance. That points to a node whose own
conductance is not far above 1e-12 S. Whether the last Newton solve lands then depends on the path,
which is why code 16 failed where its neighbours passed, and a looser tolerance passed.

To find that node, the held deck was solved with `rshunt=1e12` (1 TOhm from every node to ground,
about 1 pA per node) and compared with the solution without it:

| node | without shunt | with 1 TOhm | shift |
|---|---|---|---|
| `vbtop` of the replica's `ota` | 1.0238 V | 0.9968 V | 27 mV |
| `mb3` of the replica's `ota` | 91.6 mV | 90.2 mV | 1.5 mV |
| every other node | | | under 3.4 uV |

The replica's transconductor is asleep in the held state. Its `vbtop` is left on the top-source
diode `xmbp` (see the note Operating point of a powered-down transconductor), and with `copy_gate`
pinned to vss only leakage flows in that diode: `xmb5` into the pinned `vrefn_gate`, the top
sources and the off `xmb3` stack. The diode's conductance is its subthreshold gm at that current,
a few tens of pS at 0 C. `mb3` sits between the two off devices of `xmb3`. Every filter
transconductor has the same two nodes while the filter sleeps, which is why the asleep chip fails
too.

The bias is not involved in the held state. Its nodes move by at most 1.5 uV with the shunt, and
the cell on its own at code 16 returns to its running point from a zero-current nodeset, also with
`startq` forced low. Asleep, one bias node was weak: `kicksrc` moved by 52 mV with the shunt,
because it sits on the source of the kick device, whose gate is `startq` (preset high) and whose
drain is `pgate` at vdd.

## Fix

Two pins to vdd are added to the `ota`, gated like its other pins to vdd:

```
xpin_vbtop vbtop awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_mb3 mb3 awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
```

`mb3` goes to vdd rather than vss, so the supply sits across the 0.5u/20u bottom device, which leaks
less than the 4u/1u top. With `vbtop` pinned, `xmb5` and the top sources have no gate drive left
asleep. Note that `vbtop` then starts from vdd at wake, which the transconductor note puts at
0.4 us more through I/4.

The `bias` cell gets `xclks`, a 0.15u/0.3u PMOS on `en` that holds `kicksrc` at vdd asleep.

Neither pin helps on its own. With the `bias` pin and the old transconductor, the held point at
code 16 still failed, and the one at code 30 failed too, so the `.ac` of `cal` at slow_cold gave no
value. The old cells converge at code 30. Which code fails follows the solver's path, and only
pinning the weak nodes removes the failure.

## Runs

Every figure comes from the schematic. The held deck is the `thd` bench's own deck with its search
replaced by one `op` at a fixed code (replica and comparator off, code levels from sources), run
with `ngspice -b` and the bench's options (`method=gear reltol=1e-4`). "Pins" means the two `ota`
pins and the `bias` pin, added to a copy of the cells for these decks.

| deck | corner | cells | result |
|---|---|---|---|
| held, code 16 | slow_cold | present | fails, NaN on every node |
| held, code 16 | slow_cold | pins | dynamic gmin stepping, `outp` 0.412320 V, largest shift with 1 TOhm 3.4 uV |
| held, codes 0 to 31 | slow_cold | `ota` pins | every code by dynamic gmin stepping, `outp` 0.41095 to 0.41292 V |
| asleep, code 16 | slow_cold | present | fails, NaN on every node |
| asleep, code 16 | slow_cold | `ota` pins | dynamic gmin stepping, `kicksrc` 52 mV with 1 TOhm |
| asleep, code 16 | slow_cold | pins | dynamic gmin stepping, largest shift with 1 TOhm 10 uV |
| held, code 30 | slow_cold | present | dynamic gmin stepping |
| held, code 30 | slow_cold | `bias` pin alone | fails, NaN on every node |
| held, code 16 | typ | pins | `outp` moves by 0.6 uV, supply current by 0.001% |
| held, code 16 | fast_hot | pins | `outp` moves by 41 uV, supply current by 0.04% |
| asleep, code 16 | fast_hot | pins | supply current in `op` 153.4 nA, against 162.8 nA |

The asleep supply currents come from `op` with the logic as sources, so they compare the two cells
and do not replace `supply`.

The benches through `signoff` on the cells with all three pins, each with `signoff sim
signoff/narif.toml BENCH --corner CORNER --schematic --samples 0 -j 1`:

| bench | corner | figure | limit |
|---|---|---|---|
| `thd` | slow_cold | -56.82 dB, code 30 from its own search | -35 dB |
| `noise` | slow_cold | 102.86 uVrms, code 30 from its own search | 150 uVrms |
| `cal` | slow_cold | code 30, 101.24 kHz | 95 to 105 kHz |
| `thd` | typ | -51.95 dB | -35 dB |
| `thd` | fast_hot | -49.37 dB | -35 dB |

Every point of both searches at slow_cold now converges by dynamic gmin stepping. Two operating
points at slow_cold still fall back to the transient operating point, which then succeeds: the
first one of the `cal` transient (logic in reset) and the one of the `thd` transient after the
search, which holds the comparator latch by `.ic`. The held deck at code 30 converges by dynamic
gmin stepping as `op`, and as the operating point of a short transient with the bench's `.ic`, and
no node in it moves by more than 3.6 uV with the 1 TOhm shunt. The two fallbacks were not traced
further.

With the `bias` pin on the old transconductor, `startup` gave 6.01 us (16.90 us at the output) at
slow_cold and 4.91 us (13.33 us) at typ. `wake` and `supply` were not run on the new cells.

## Extracted transconductor

With the drawn transconductor extracted in every bench, the held `.ac` of `cal` at slow_cold (code
30) and the search points at codes 16 and 28 of `thd` failed again with the three pins in place:
gmin and source stepping failed and the transient operating point ran on for minutes.

The cause is the comparator's SR latch. In the held state it keeps its last decision, and both of
its states are operating points. The benches start it from out low by `.ic`, which only a
transient uses, so the small-signal analyses left Newton to choose between the two states, and
the path of gmin stepping decided whether it landed. A `.nodeset` with the same levels now goes
beside the `.ic` in the held states. In a scratch copy of the extracted `thd` deck at slow_cold,
codes 16 and 28 then converge by dynamic gmin stepping (`outp` 0.41223 and 0.41272 V), and so does
the held `cal` deck at code 30.
