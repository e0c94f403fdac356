# Calibration logic in the stock flow

The calibration logic `narif_cal` is taken from RTL to a routed, extracted block by the stock
OpenROAD flow of the kit (OpenROAD-flow-scripts, platform ihp-sg13g2). `flow/config.mk` is its
design configuration and `flow/constraint.sdc` its constraints. Nothing of the flow or the kit is
copied into the project. You run it with `make flow`, which calls `python3 -m narif.flow`, and
every file it writes lands in `build/flow`. Under sign-off the same command runs as the bench
`flow` and writes into its own run folder.

## Constraints

| item | value |
|---|---|
| `clk` | 1000 ns (1 MHz), propagated once the tree is built |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early and 1.05 late on every cell and net |
| `cmp` | input delay 0 to 500 ns |
| every output | output delay 0 to 500 ns, 10 fF load |
| `rst_n` | 20 ns to every register, no hold check |
| `wake` to `bias_en` | 20 ns inside the logic, no hold check |
| input drive | `sg13g2_buf_2` |

The kit's clock gate `sg13g2_lgcp_1` is instantiated in the RTL, kept as the library cell by
synthesis and placed by the flow. Its enable (`~cal_done`) is timed as a clock-gating check.

## Flow settings

The flow repairs the slow and fast corners together (`CORNERS = slow fast`) with a hold margin of
0.1 ns. Every Liberty view is read from the kit, because the platform's copies are an older release
(0.1.3 against the kit's 0.1.4) with other tables and footprint names. Leaf clusters of the clock
tree hold at most 8 sinks, because the Liberty fanout limit of 8 binds the clock tree too. Timing
repair after the tree runs from `flow/post_cts.tcl`, after the constraints are read again with the
tree built. Routing tracks on Metal1 to Metal5 are laid on the 0.48 um site and the 0.42 um pitch of
the rows, and global routing reserves 30% of each layer. Fill uses `sg13g2_fill_1` and
`sg13g2_fill_2` only. The flow runs on 2 threads.

## Figures

`narif.flow` counts the violations that detailed routing leaves and reads the worst setup and hold
slack of the routed block with the flow's extracted parasitics. Each corner is timed in its own
OpenROAD session with only that corner's Liberty loaded (`flow/slack.tcl`). The worst paths of each
corner are kept in `slack_slow.rpt` and `slack_fast.rpt` beside the flow's reports.

The figures below come from `signoff sim signoff/narif.toml flow -j 1 --out build/sim/flow`, on the
routed and extracted block. The whole run took 50 s of wall time.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack | 19.23 ns | 19.56 ns |
| worst hold slack | 0.366 ns | 0.118 ns |

Setup is set by the 20 ns bound on the reset release, since every path inside the logic has most of
the 1 us period. Hold is set by `cmp` at the fast corner, behind one hold buffer that the flow
inserted. The block has 17 registers and the clock gate, 1693 um2 of standard cells at 40%
utilization, on a die of 101.4 um by 101.4 um that includes the flow's power rings.

## Density rules

The flow's own KLayout deck (`make ... drc` of the stock flow, run once outside the bench) finds 15 errors on
this block, all of them minimum density and fill rules (for example M1.j/k and M1Fil.h/k). With
the flow's metal fill (`USE_FILL = 1`) 13 remain. Density is a rule of the whole chip, so the block
carries no fill of its own and the figure is not one of the bench's.
