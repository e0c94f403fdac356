# Block testbenches for repsw and strongarm

These decks characterise the replica switches and the comparator on their own, outside signoff.
Each is a plain ngspice deck that includes `corner.inc`, which `run.py` writes for the corner
asked for. The runner also copies `replica_front.inc`, a fixture that places `repsw` between
Crep (kit MIMs), the references behind their source impedances and estimated ota loads.

Run a deck at every corner, or at some of them:

```
python3 benches/blocks/run.py benches/blocks/strongarm_decide.sp
python3 benches/blocks/run.py benches/blocks/repsw_charge.sp --corner fast_hot
```

Besides typ, slow_cold and fast_hot, the runner knows three crossings of the ranges:
`fast_hot_low` (ff, 1.14 V, 70 C, passives bcs), `slow_cold_bcs` (ss, 1.14 V, 0 C, passives bcs)
and `fast_hot_wcs` (ff, 1.32 V, 70 C, passives wcs).

Each run has its own folder under `build/blocks/DECK/CORNER` (or `--out`), with its `run.log`.
The runner prints every `name = value` figure and the CPU time, and marks a run FAILED when
ngspice exits with an error, a measurement fails or a transient stops short. For a mismatch run,
give seeds. The corner's MOS library is then taken with mismatch, and a summary of mean and sigma
follows:

```
python3 benches/blocks/run.py benches/blocks/strongarm_offset.sp --corner typ --seed 1 --seed 2
```

`replica_preload.sp` needs the ota, the bias cell and the replica netlist as well:

```
python3 benches/blocks/run.py benches/blocks/replica_preload.sp \
    --with cells/ota.spice --with cells/bias.spice --with netlists/replica.spice
```

## Decks

| deck | what it shows | main figures |
|---|---|---|
| `repsw_ron.sp` | on-resistance of every switch over 0.35 to 0.6 V (vbp path over 0.65 to 0.9 V) | `r_*_max_kohm`, `vbp_rep_off_min_v` |
| `repsw_charge.sp` | preload settling and charge injection at the end of rst, loss at each chop, leakage with en low | `pre_error_mv`, `chop_loss_pct`, `chop_loss_switch_pct`, `idd_off_*_na`, `ivbp_off_*_na` |
| `strongarm_decide.sp` | decision for 1 mV either way on Crep at 0.35, 0.45 and 0.6 V, kickback, idle current | `tdec_1mv_max_ns`, `kick_against_max_uv`, `cm_kick_max_mv`, `wrong_decisions` |
| `strongarm_idle.sp` | idle current with clk low, 100 us after a decision each way | `idle_high_na`, `idle_low_na` |
| `strongarm_offset.sp` | input-referred offset of one mismatch sample by bisection | `offset_mv`, `sample_held` |
| `device_points.sp` | operating points behind the sizing scripts | `tail_ua`, `input_gm_over_id`, `sa_cin_ground_ff` |
| `replica_preload.sp` | one search bit with the ota at codes 4, 13 and 27 | `preload_error_code*_mv`, `chop_loss_code*_pct` |

A kick is counted until the comparator's latch nodes are 50 mV apart. After that point the
regeneration holds the decision, and the larger kick that follows pushes Crep the way it was
decided. The ota load in `replica_front.inc` is an estimate (30 fF per output, 200 fF per input).
`chop_loss_switch_pct` repeats the chop with that estimate removed, which leaves the switches and
their wiring alone.
