# Wiring capacitance of the drawn transconductor

The first layout that passed DRC and LVS carried every Metal4 spine in one column at the left edge
of the cell. Each net then ran a Metal3 track from that column to its devices in every channel that
it reached, up to 190 um, on a 0.52 um pitch beside other nets. `signoff run signoff/ota.toml`
extracted 3139 fF of wiring (`ota.wiring_fF`), with 175 and 195 fF on `outp` and `outn` and 182 and
211 fF on `foldp` and `foldn`, where the schematic had estimated 5 to 10 fF.

Each spine was then moved to the free lane nearest the middle of its own stubs, so a track spans
only its stubs and its spine. Metal3 fell from 13.1 mm to 5.3 mm and the wiring to 1362 fF. The DC
gain of `ota_gain` was met in both versions, because wiring capacitance does not move a DC figure.

The boost loops still lost margin. With that layout, `signoff sim` of `stab` at typ with the
extracted `ota` gave a PMOS-booster phase margin of 67.0 deg against 74.9 deg on the schematic. The
cause is the mirror nodes of the PMOS booster (`pbloadp`, `pbloadrp`, `pbfoldp` and the n side),
which carry tens of nanoamperes and so sit near the loop crossover. Adding only their extracted
wiring (19 to 33 fF each) to the schematic gave 64.2 deg. Splitting the booster input pairs into
half-width fingers, as the common-centroid layout does, moved it by 0.3 deg only.

The second PMOS row is now mirrored, so its booster loads face the booster pairs and fold mirrors of
the NMOS row below across one channel, and most sleep pins sit beside the devices of their node. The
mirror nodes came down to 12 to 19 fF, the whole cell to 1267 fF, and the margins with the extracted
cell are as follows (`signoff sim ... stab --corner CORNER` with the `layout` key of `ota` set,
schematic figures from `signoff/narif.toml`).

| corner | CMFB, extracted / schematic | NMOS booster | PMOS booster |
|---|---|---|---|
| typ | 67.6 / 69.2 deg | 78.6 / 79.6 deg | 69.5 / 74.9 deg |
| fast_hot | 61.5 / 63.2 deg | 77.5 / 78.1 deg | 67.2 / 72.6 deg |

Most of what is left is coupling between neighbouring tracks and the Metal4 spines that cross every
row. You can lower it further by widening the track pitch in the busiest channels.
