# Fingers merged in the extracted netlists

## Failure

With every block drawn, the clean-clone CI took 34 min 14 s on 8 cores (run of c65b331), over the
30 minutes that the project aims at. Magic writes every finger of a transistor as a device of its
own, so the whole filter evaluated about 1,330 MOS where its schematics have about 700: the drawn
transconductor has 180 against 109, the bias generator 329 against 51. The same netlist made `stab`
at slow_cold fail gmin and source stepping at codes 0 and 31 and fall back to ngspice's transient
operating point (design note "CI time with every block drawn").

The transient operating point was also wrong for the replica's common-mode loop. `stab` ties the
replica's two plates together through a 1e15 H inductor, which is a short at DC. A point reached by
a transient does not see that short: at slow_cold, code 31, it left the plates at 0.476 V and
0.362 V, where a DC solution holds both at 0.412 V. `rep_cmfb_pm` at slow_cold read 79.6 deg on that
point in the CI runs of 7bf25a9 and c65b331.

## Fix

`scripts/merge_fingers.py` takes Magic's extraction of each drawn cell (`signoff extract`, run on the
cell's own configuration) and writes the fingers that share all four nets, the model, W and L as one
instance with m equal to their count. Their junction areas and perimeters become the mean, which m
multiplies back to the fingers' sum. A device whose nets are all one net, a dummy shorted to its
rail, is left out. Every capacitor, the MIM units included, and every other line is copied as it
is. `make layout` writes the result to `build/merged/`, and the `extracted` key of each drawn cell
in the configurations of the whole filter (`signoff/narif.toml`, `benches/blocks/blocks.toml`,
`benches/records/records.toml`) points there. Signoff matches each of these netlists against the
cell's schematic (netgen: "Circuits match uniquely" for all five in the run below). The cells' own
configurations (`signoff/ota.toml` and the others) still sign off on Magic's netlist as it is.

The kit's MOS mismatch scales the threshold and mobility spread by 1/sqrt(m W L), so a merged device
has the spread of its fingers together, though it draws one sample where the fingers drew several.
The width and length offsets are drawn once per instance and do not scale with m. The MIM units are
not merged, because the kit's MIM mismatch does not scale with m.

## Runs

By `signoff sim signoff/narif.toml BENCH --corner C --samples 0 -j 1`, up to three side by side on 8
cores, before and after. Times are ngspice's run of the deck, from the deck's writing to the log's
last change; the before figures are those of the CI run of c65b331:

| bench, corner | before | after | figures |
|---|---|---|---|
| cal, typ at 27 C | 293 s | 169 s | code 11, fc 100.31 kHz, Q 0.70684, fc25 25.04 kHz in both |
| thd, typ | 480 s | 263 s | -52.281 dB and thd25 -46.991 dB in both |
| stab, typ | 110 s | 66 s | the four margins unchanged (rep_cmfb 63.69 deg) |
| stab, fast_hot | 126 s | 61 s | the four margins unchanged (rep_cmfb 57.52 deg) |
| stab, slow_cold | 786 s | 83 s | every operating point by Newton; rep_cmfb 69.98 deg against 79.6 |

The slow_cold `rep_cmfb_pm` of 69.98 deg is the figure on a true DC point; 79.6 deg came from the
transient fallback. The three other margins at slow_cold agree within 0.2 deg.

## CI

The clean-clone CI of revision 4dd25f1 took 1189 s (19 min 49 s) on 8 cores, against 2054 s for
c65b331: the spec stage of `narif` took 1032 s against 1770 s, and its faults 113 s against 251 s.
No operating point of any bench fell back to ngspice's transient operating point; in c65b331 those
of `stab` and `startup` at slow_cold did. At the three corners every figure moved by less than
0.07%, but three at slow_cold from the two benches whose operating points fell back before:
`rep_cmfb_pm` (69.98 deg against 79.59), `startup` (6.348 us against 6.398) and `cmfb_pm`
(73.44 deg against 73.20). The mismatch rows moved because the instances, and so the draws,
changed: fc_mismatch gives 99.18 to 101.65 kHz against 98.12 to 100.75 kHz.
