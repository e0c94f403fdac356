# Comparator layout

The `strongarm` cell is drawn by `layout/strongarm.py`, a klayout.db script that places the kit's
SG13_dev `nmos` and `pmos` PCells at coordinates written in its floorplan and wires them over
channels between the rows. `make layout` runs it with `$PYTHON_EXE` and writes
`build/layout/strongarm.gds`, which is never committed. The script reads the pins and sizes of
every device from `cells/strongarm.spice`, and stops with the name of any device that the
floorplan does not place.

## Floorplan

The cell is drawn as mirror images about a vertical axis. Every device on the left, which belongs
to the `inp`, `pp` and `xn` side, has its partner reflected on the right, and the devices shared by
both sides sit on the axis. Rows are listed from the bottom.

| row | left of the axis | on the axis |
|---|---|---|
| 1, NMOS | NAND of `qb`, `rb` buffer, half of the clock inverter | |
| 2, PMOS, mirrored | NAND of `qb`, `rb` buffer, half of the clock inverter | |
| 3, NMOS | `pp` and `xn` resets, latch NMOS `xlat_np` | `xeq_pp` |
| 4, PMOS, mirrored | latch PMOS `xlat_pp` | |
| 5, PMOS, mirrored | input pair in the order A B, see below | tail switch |

The tail reset `xrst_tail` has no partner and sits at the left end of row 3, where it touches only
`tail`, `clkb` and `vss`.

Source columns go to a Metal1 bar on one side of each device, drain columns to a bar on the other
side and gates to a poly bar beyond the drains. Each bar sends a stub into the channel on its side,
on Metal2, or on Metal4 from a mirrored row into the channel below it. Every channel has Metal3
tracks in an order written in the script, and a net that reaches more than one channel has Metal4
spines at given x. Lines are 0.26 um wide on a 0.52 um pitch. Each row has a tie strip along its
whole width, and ports are labelled on Metal3 (30/2) in the top cell.

## Matching

| devices | arrangement |
|---|---|
| `xin_p`, `xin_n` | four units of two 5 um fingers in the order A B B A, with the tail switch between the two B units and a dummy finger tied to `tail` at each end of every unit |
| latch, resets, buffers, SR latch | each device and its partner reflected about the axis |
| clock inverter | drawn as two halves of half width reflected about the axis, merged by LVS |

A pair whose nets each stay on one side of the axis shares one track, split at the axis. A pair
that crosses the axis (`xn` and `xp` at the latch, `pp` and `pn` and `inp` and `inn` at the input
pair) takes two tracks that swap at the axis, one net crossing on Metal2 and the other on Metal4,
with a free track on each side. Every other track reaches equally far on both sides. How each of
these rules was found is in the notes Wrong decision of the first drawn comparator at fast_hot and
Systematic offset of the drawn comparator.

## Results

The figures come from the extracted layout (Magic, capacitance only), made by
`signoff run signoff/strongarm.toml` unless the row says otherwise.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | 0 errors |
| LVS, Magic and netgen | match |
| extraction (`strongarm.wiring_fF`) | 167 fF of wiring, 17.8 fF on each of `pp` and `pn`, 15.0 and 14.9 fF on `xn` and `xp` |
| decision time for 1 mV (`strongarm_tdec.tdec_ns`), typ / slow_cold / fast_hot | 35.5 / 45.4 / 27.7 ns, limit 100 ns |
| systematic offset, `strongarm_offset.sp` without mismatch, typ / slow_cold / fast_hot | 0.035 / 0.00 / 0.11 mV |
| random offset at typ, 20 mismatch samples (`signoff sim ... strongarm_offset --corner typ --samples 20` with that bench added) | sigma 0.58 mV, mean -0.20 mV, against 0.53 mV sigma for the schematic |
| `cal` at typ, 27 C, with this cell in place of the schematic | code 11 and 100.13 kHz, as with the schematic |
| area (`strongarm.area_um2`) | 2890 um2 (50.3 um by 57.5 um) |

The wiring roughly doubles the decision time. The same bench on the schematic, which no longer
carries estimated wire loads, gives 16.8, 20.6 and 14.2 ns (`signoff sim signoff/strongarm.toml
strongarm_tdec --corner CORNER --schematic`). The latch nodes `xn` and `xp` carry about 15 fF of
wiring each and `pp` and `pn` about 18 fF, against the 1 fF that the schematic had estimated. The
search reads the decision one 1 us clock period after the strobe, so the margin stays wide.

`make rules` finds every N+ area outside a well within 5.30 um of a substrate tie (LU.b allows
20 um), and the smallest space beside a wide Metal1 line is 0.36 um (0.22 um allowed). No other
metal carries a wide line with a neighbour.

The planted fault `tests/faults/strongarm_input_unit_swap.patch` draws the right outer unit of the
input pair as a unit of `xin_n`. LVS catches it, since `xin_p` then measures 10 um and `xin_n`
30 um.

The estimated wire loads of the schematic were removed with this layout, because LVS refuses them
and the extraction replaces them. A configuration that lists `strongarm` with no `layout` key
therefore simulates it with no wiring at all, and must take the drawn cell instead.
