# StrongARM offset and the tail edge

## What failed

The first comparator had a fast tail switch (2u/0.3u), an input pair of 8u/5u, grounded reset
switches on all four internal nodes (pp, pn, xp, xn) and a small latch (PMOS 2u/0.3u, NMOS
1u/0.3u). It resolved 1 mV in under 10 ns, but `benches/blocks/strongarm_offset.sp` gave an
input-referred offset sigma of 2.3 mV at typ over seeds 1 to 20. On a 142 mV ramp that is 1.6% of
fc per sigma.

## Cause

At the clk edge the tail rose in about 1 ns. The kit's quasi-static PSP model supplies part of the
input pair's channel charge from the drain, so pp and pn were pulled to about -0.6 V. There the
grounded reset switches conduct backwards and clamp the two nodes unevenly. Their 0.065 um2
channels carry about 15 mV of threshold mismatch, and a run with mismatch on the reset switches
alone gave 1.4 mV of offset.

Two repairs made it worse, which is how the cause was confirmed:

| change | offset sigma, typ |
|---|---|
| first cut | 2.3 mV (20 seeds) |
| pp and pn reset held until the tail settled | 5.2 mV (20 seeds) |
| pp and pn reset removed, tail still fast | 6.9 mV (20 seeds) |
| weak tail (1u/2u), pp and pn reset removed | 0.78 mV (20 seeds) |
| input pair 20u/2u, latch NMOS 4u/1u, latch PMOS 3u/0.5u | 0.65 mV (30 seeds) |

Holding the reset released it while current was flowing, so the release mismatch set the offset.
Without any switch on pp and pn the fast tail drove them to -4.6 V. The same circuit with the kit's
non-quasi-static model (`rfmode=1` on the input pair, tried once at typ) shows no dip at all, so
the dip belongs to the model. The cell still has to work with the model that every bench runs.

## Fix

The tail switch is weak (1u/2u, about 7 uA at typ), so the tail rises over some 10 ns and the
drain share of the channel charge stays small. pp and pn have no reset switch. They discharge
through the latch PMOS into xp and xn, which are reset, and nothing clamps them. The input pair
went to 20u/2u (still 40 um2), which puts it near gm/Id = 17 while it integrates, and the latch
devices grew until the input pair sets most of the offset.

Mismatch contributions at typ, each with only that group mismatched (16 seeds):

| group | offset sigma |
|---|---|
| input pair | 0.49 mV |
| latch NMOS | 0.40 mV |
| latch PMOS | 0.10 mV |
| all others | 0.14 mV |

## Runs

The deck gave 0.65 mV at typ over seeds 1 to 30, and 0.59 mV at slow_cold and 0.67 mV at
fast_hot over seeds 1 to 12, when a runner of its own still wrote the corner headers. It now runs
with `signoff sim benches/blocks/blocks.toml strongarm_offset --corner CORNER --samples 20 -j 1`,
whose samples take other seeds, and `strongarm-held-state.md` has the figures for the present cell.
`strongarm_decide` resolves 1 mV on Crep within 40 ns at every corner and crossing for inputs
from 0.35 to 0.6 V.

The offset is still 1.4% of fc at 3 sigma. The input pair alone accounts for 1.0% at 40 um2 each,
and about 90 um2 each would be needed to bring the pair to 0.7%. The common-mode kick onto Crep
grows with that area (see `strongarm_decide.sp`, about 190 mV at typ with 40 um2).
