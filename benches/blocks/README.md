# Block testbenches

These decks characterise the replica switches, the comparator and the capacitor bank on their own,
and follow the calibration of the whole circuit bit by bit. Each is a plain ngspice deck that
instantiates the cells by name and takes its supply from `{vdd}`, and `blocks.toml` lists it as a
bench. The sign-off command supplies the models, the corner, the seed
and the cells, and prints every `name = number` figure. `replica_front.inc` is a fixture that
places `repsw` between Crep (kit MIMs), the references behind their source impedances and
estimated ota loads.

Run one deck at one corner:

```
signoff sim benches/blocks/blocks.toml strongarm_decide --corner typ -j 1 --out build/sim/strongarm_decide_typ
```

The transconductor is its drawn layout, extracted with its capacitance, as in signoff.
`blocks.toml` holds the three corners of the specification and three crossings of its ranges,
and is run by hand, never in CI:

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| `typ` | tt | 1.20 V | 27 C | typ |
| `slow_cold` | ss | 1.14 V | 0 C | wcs |
| `fast_hot` | ff | 1.32 V | 70 C | bcs |
| `fast_hot_low` | ff | 1.14 V | 70 C | bcs |
| `ss_bcs` | ss | 1.14 V | 0 C | bcs |
| `ff_wcs` | ff | 1.32 V | 70 C | wcs |

For the comparator's offset, ask for mismatch samples. Each sample is one run with its own fixed
seed, and `signoff sim` prints the range and sigma of every figure over the samples:

```
signoff sim benches/blocks/blocks.toml strongarm_offset --corner typ --samples 20 -j 1 --out build/sim/strongarm_offset_typ
```

## Decks

| bench | what it shows | main figures |
|---|---|---|
| `repsw_ron` | on-resistance of every switch over 0.35 to 0.6 V (vbp path over 0.65 to 0.9 V) | `r_*_max_kohm`, `vbp_rep_off_min_v` |
| `repsw_charge` | preload settling and charge injection at the end of rst, loss at each chop, leakage with en low | `pre_error_mv`, `chop_loss_pct`, `chop_loss_switch_pct`, `idd_off_*_na`, `ivbp_off_*_na` |
| `repsw_held` | 1 pA into each node in the held and asleep state, at both chop levels | `held_shift_max_mv_per_pa`, `held_weak_nodes` |
| `replica_preload` | one search bit with the ota at codes 4, 13 and 27 | `preload_error_code*_mv`, `chop_loss_code*_pct` |
| `strongarm_decide` | decision for 1 mV either way on Crep at 0.35, 0.45 and 0.6 V, kickback, idle current | `tdec_1mv_max_ns`, `kick_against_max_uv`, `cm_kick_max_mv`, `wrong_decisions` |
| `strongarm_idle` | idle current with clk low, 100 us after a decision each way | `idle_high_na`, `idle_low_na` |
| `strongarm_offset` | input-referred offset of one mismatch sample by bisection | `offset_mv`, `sample_held` |
| `strongarm_held` | 1 pA into each node with clk low, inputs at 0 V and 0.4 V, out at either level | `held_shift_max_mv_per_pa`, `held_weak_nodes` |
| `cal_residue` | `cal` with the comparator's input at each strobe, the preload against the pins and the step at each chop | `residue_bit*_mv`, `preload_error_bit*_mv`, `chop_step_bit*_mv`, `code`, `fc_khz` |
| `fc_codes` | the held filter's `.ac` corner at the codes `first` to `first + count - 1` (`--at first=N`) | `fc_khz_code*` |
| `mode_change` | the whole filter awake at code 14, 100 mVpp differential at 10 kHz, `fsel` raised at 200 us and lowered at 600 us | `settle_rise_us`, `settle_fall_us` (output within 1% of the amplitude of the sine it ends on, fitted over the last two periods before the next edge) |
| `bank_switch` | one bank unit in and out at 0.4 V by `.ac` at 25 kHz, one unit asleep, and six sizes of hold switch asleep | `ron_ohm`, `cbank_pf`, `ron_c_w25k` (Ron Cbank 2 pi 25 kHz per side), `coff_ff` (open switch on its node), `asleep_vcm_leak_na`, `hold*_leak_na` |
| `device_points` | operating points behind the sizing scripts | `tail_ua`, `input_gm_over_id`, `sa_cin_ground_ff` |

A node counts as weak in the held decks when 1 pA moves it by more than 1 mV. A node that an on
device ties to a rail or a driven node moves by microvolts, and one that only off devices touch
moves by tens to hundreds of millivolts at slow_cold. In `repsw_held` the ota's sleep pins are
two minimum NMOS on its outputs, as in the powered-down ota.

A kick is counted until the comparator's latch nodes are 50 mV apart. After that point the
regeneration holds the decision, and the larger kick that follows pushes Crep the way it was
decided. The ota load in `replica_front.inc` is an estimate (30 fF per output, 200 fF per input).
`chop_loss_switch_pct` repeats the chop with that estimate removed, which leaves the switches and
their wiring alone.
