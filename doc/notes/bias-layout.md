# Bias generator layout

The `bias` cell is drawn by `layout/bias.py`, a klayout.db script in the manner of `layout/ota.py`.
It places the kit's PCells (SG13_dev `nmos`, `pmos`, `rppd` and `cmim`) by a hand-written
floorplan, reads every pin and size from `cells/bias.spice`, and writes `build/layout/bias.gds`
(never committed). Rows of devices alternate with routing channels. Each bar of a device sends a
Metal2 stub into the channel on its side, a channel holds one Metal3 track for each net, and a net
in more than one channel gets a Metal4 spine. The script stops if a device of the schematic is
drawn with more or fewer fingers than it has, or if two stubs of different nets would meet.

## Floorplan

The cell is 169.8 um by 166.8 um. From the bottom up:

| row | devices |
|---|---|
| 1 to 8, DAC | the 124 units of 0.4u/8u (`xdd`, `xdfix`, `xdb0` to `xdb4`), 16 to a row, with a dummy at each end |
| 9, NMOS | DAC cascodes `xdc` and `xcfix` |
| 10, NMOS | bit cascodes `xcb4` to `xcb0` |
| 11, NMOS | drain switches, `xswen`, sleep clamps, loop cascodes `xmc1` and `xmc2`, start-up latch, slew boost, `xsnk` |
| 12, PMOS | `xmp2` halves in two wells on `rsrc` either side of `xmp1` and `xmp3` in a vdd well, then the output diode, boost sense, latch and clamps in a vdd well |
| 13, NMOS | beta multiplier pair `xmn1` and `xmn2` |
| 14 | reference resistor |

The two start-up capacitors (`xcq`, `xcks`) sit above the top channel. `doc/plots/bias_layout.png`
shows the cell (`make plots`).

## Matching

| devices | arrangement |
|---|---|
| DAC units | every unit is its own single-finger PCell. The map `DAC_MAP` in the script places the units of every bit, the fixed leg and the diode point-symmetric about the centre of an 8 by 16 array, so a linear gradient cancels in every bit. One `xdd` unit and one `xdfix` unit form the only unpaired couple, which scales every code alike. The four corners of the array and both ends of every row are dummies. |
| DAC gates | each row joins its gates on one poly line with one stub, and every `xdd` unit joins its drain to that line in place, so `dgate` has no track along the rows |
| `xmn1`, `xmn2` | halves of two 1.6u/16u fingers in the order dummy A B B A dummy |
| `xmp1`, `xmp3` | single 6.4u/2u fingers in the order dummy A B B A dummy in one vdd well |
| `xmp2` | two halves of four fingers, each with a dummy finger at both ends, in wells of its own source either side of the vdd well, so K = 4 is common-centroid about `xmp1` |
| `xres1` to `xres4` | four straight 56.8 um segments stacked and joined at alternate ends, with a dummy segment above and below whose ends are tied to vss |

For a quadratic gradient of 1% at 100 um from the centre, the map gives a DNL of 0.0006 LSB.

Note that the extracted netlist holds every DAC unit and every cascode finger as a device of its
own, and the shorted dummies as devices with all pins on vss. LVS merges both, and they carry no
current in simulation.

## Schematic changes for the drawing

- The 228 um resistor is four segments in series (`xres1` to `xres4`, nodes `rseg1` to `rseg3`),
  as drawn. Each is 56.8 um (see the note Reference resistor in segments).
- The estimated wire loads are gone, because the extraction replaces them.

## Results

The figures come from `signoff run signoff/bias.toml` on the extracted cell (Magic, capacitance
only).

| check | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction | 1597 fF of wiring, of which 383 fF on `dgate`, 216 fF on `dcas`, 46 fF on `vbp` and 19 fF on `sense` |
| area (`bias.area_um2`) | 28326 um2 |

The row `bias_dnl` takes the worst DNL over the 32 codes from `benches/bias_dnl.sp`. The bench counts
the code up once in a 350 us transient, 10 us per code after a wake, and reads the current of one
transconductor tail (6u/10u, drain 0.4 V below the supply) on `vbp` at the end of every code.

| corner | code 0 (uA) | code 31 (uA) | LSB (nA) | falling steps | worst DNL (LSB) |
|---|---|---|---|---|---|
| typ | 0.441 | 1.319 | 28.33 | 0 | 0.0015 |
| slow_cold | 0.354 | 1.059 | 22.75 | 0 | 0.0024 |
| fast_hot | 0.577 | 1.715 | 36.72 | 0 | 0.0287 |

The limit is 0.5 LSB. The fast_hot figure comes from the leakage of the off legs, as on the
schematic. Mismatch is not simulated in this row.

On the extracted cell every unit draws its own mismatch. A 30-sample run at typ (`signoff sim
signoff/bias.toml bias_dnl --corner typ --samples 30`) gave a worst DNL between 0.11 and 0.48 LSB
over the samples (sigma 0.096 LSB), no falling step in any sample, and a sigma of 3.0% on the
current at code 0 (13.4 nA of 441 nA).

`make rules` gives 2.90 um as the worst distance from N+ to a substrate tie (LU.b allows 20 um),
0.36 um as the smallest Metal1 space beside a wide line (0.22 um allowed) and 0.50 um on Metal5
(0.24 um allowed).

## Problems met

- The small start-up capacitors lost their top plates (LVS) and broke TM1.b (see the note
  Top plate of a small MIM).
- The resistor in four segments carried 0.4% less current than one line (see the note Reference
  resistor in segments).
- With the drawn cell in the filter, the wake from sleep settles later than with the schematic
  (see the note Wake of the drawn bias). This is open.
