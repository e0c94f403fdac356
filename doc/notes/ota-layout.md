# Transconductor layout

The `ota` cell is drawn by `layout/ota.py`, a klayout.db script that places the kit's PCells
(SG13_dev `nmos`, `pmos`, `rppd` and `cmim`) and wires them by coordinates that it computes from a
hand-written floorplan. `make layout` runs it with `$PYTHON_EXE`, writes `build/layout/ota.gds`,
which is never committed, and measures two rules on it with `scripts/kit_rules.py`. The script reads the
pins, `w`, `l` and `ng` of every device from `cells/ota.spice`, so a new size in the schematic needs
no edit of the script. A device that the floorplan does not place stops the script with its name,
and you must then add it to `ROWS`.

## Floorplan

The cell is six rows of devices with a routing channel below, between and above them, and the four
booster capacitors over the top channel.

| row | devices |
|---|---|
| 1, NMOS | fixed and controlled sinks, NMOS cascodes, `vbn` and CMFB diodes |
| 2, NMOS | self-cascode references and their copies, PMOS-booster tails |
| 3 | degeneration resistor |
| 4, PMOS | input pair, its tails, top sources, PMOS cascodes, bias feeds |
| 5, NMOS | PMOS-booster input pairs and fold mirrors, NMOS-booster mirrors, sleep inverters, NMOS sleep pins |
| 6, PMOS, mirrored | `vrefp` self-cascode, NMOS-booster tails and pairs, PMOS-booster loads, CMFB tails and pairs, PMOS sleep pins |

Every source column of a device goes to a Metal1 bar on one side of it, every drain column to a
Metal1 bar on the other side, and the gates to a poly bar beyond the drain bar. Each bar sends one
stub into the channel on its side. A channel holds one Metal3 track for each net that reaches it,
and a net that reaches more than one channel has one Metal4 spine in the free lane nearest the
middle of its stubs. Lines are 0.26 um wide on a 0.52 um pitch, below the wide-line widths of the
kit.

Row 6 is mirrored, so the booster mirrors of rows 5 and 6 meet in the one channel between them and
most sleep pins sit beside the devices of their node. Stubs run on Metal2, except those of row 6
into that shared channel, which run on Metal4 in lanes that no spine takes, so that they never meet
the stubs from below. The script stops if two Metal2 stubs of different nets would come closer than
the Metal2 space.

Each NMOS row has a substrate tie strip along the whole row, and each PMOS group a well tie strip in
its own well. Ports are labelled on Metal3 (30/2) in the top cell, on the track of their lowest
channel.

## Matching

| devices | arrangement |
|---|---|
| `xinp`, `xinn` | four units of four 5.5 um fingers in the order A B B A, each unit in a well of its own tail, with a dummy finger at each end of every unit |
| booster pairs (`xnbinp`/`xnbrefp`, `xnbinn`/`xnbrefn`, `xpbinp`/`xpbrefp`, `xpbinn`/`xpbrefn`) | each device split into two halves of half width, dummy A B B A dummy, dummies tied to the rail |
| CMFB pairs (`xcmsensea`/`xcmrefa`, `xcmsenseb`/`xcmrefb`) | the same, each pair in the well of its own tail |
| `xrdeg` | two straight legs of half the length, stacked and joined at one end, so each tail sees an equal half |

Note that a single-finger device split in two is simulated from the extracted netlist as two fingers
of half width (for example `xpbinp` as two 0.25u/4u devices), while the schematic keeps one. LVS
merges the halves, and the two sides of every pair stay equal.

## Results

The figures below come from the extracted layout (Magic, capacitance only) with the schematic
`bias`. They were made by `signoff run` with the settings of `signoff/ota.toml` against
`cells/ota.spice` with its block of estimated wire loads left out, because LVS refuses those (see
below). The schematic is the one in which the vrefn self-cascode has its own I/4 feed.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 1267 fF of wiring (41 and 47 fF on `outp` and `outn`, 48 and 58 fF on `foldp` and `foldn`) |
| DC gain (`ota_gain.gain_db`), typ / slow_cold / fast_hot | 78.42 / 80.08 / 74.48 dB, limit 50 dB |
| area (`ota.area_um2`) | 27994 um2 (192.2 um by 145.7 um) |

`make rules` (`scripts/kit_rules.py`) measures two rules of the kit on the same file. Every part of an N+
area outside a well lies within 11.30 um of a substrate tie (LU.b allows 20 um), sampled on a 0.25
um grid and at every vertex. The smallest space beside a wide line over a run above 1 um is 0.36 um
on Metal1 (0.22 um allowed) and 0.50 um on Metal5 (0.24 um allowed). Metal2 to Metal4 and TopMetal2
carry no wide line with a neighbour. `tests/test_kit_rules.py` checks the script on cases
with known answers.

## Problems met

- The first dummy-finger units numbered their columns from the dummy, so one finger of `xinp` had
  both ends on `tailp` and LVS found one device too many. The active columns are now numbered from
  the second column.
- The pSD of neighbouring PMOS PCells left gaps of 0.24 um (pSD.b asks for 0.31 um). One pSD
  rectangle now covers every PMOS group.
- LVS refuses the estimated wire loads (`cparasitic`) of the schematic as ideal elements, so
  `signoff run signoff/ota.toml` fails LVS while they are in `cells/ota.spice`. You must remove them
  in the same change that gives `ota` its layout in `signoff/narif.toml`, so that no bench simulates
  the schematic without wire capacitance.
- With every spine in one column at the left edge, the extraction gave 3139 fF of wiring, up to 211
  fF on a folding node. Spines in the middle of their own stubs, the mirrored top row and sleep
  pins beside their nodes brought it to 1267 fF (see the note Wiring capacitance of the drawn
  transconductor).
- With the extracted cell in every transconductor, `cal` at slow_cold finds no operating point for
  its held `.ac` run. This is open (see the note Held operating point at slow_cold with the
  extracted transconductor).
