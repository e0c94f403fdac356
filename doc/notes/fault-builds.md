# Builds of the planted faults

## What failed

The clean-clone CI of revision 89738f2 ran every row in 19 min 50 s, and all 37 rows of `narif`
passed, but three planted faults gave no catch because their builds failed:

- `ota_input_pair_well` (`signoff/ota.toml`) and `strongarm_input_unit_swap`
  (`signoff/strongarm.toml`): their build, `make layout`, now also made the merged netlists, and
  `signoff extract` refuses a layout that does not match its schematic, which is the fault itself.
- `ota_degeneration_half_length` (`signoff/narif.toml`): `layout/ota.py` stopped on importing the
  kit's PCell library, with "No such file or directory: '/tmp/bondpad_code_pre.py'".

## Causes

- The merged netlists (design note "Fingers merged in the extracted netlists") were part of
  `make layout`, and they can only be made from a layout that LVS matches.
- The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
  name and removes it once loaded. The configurations run side by side, so the fault builds of
  `narif` and `ota` ran the layout script at the same time in two copies of the project, and one
  removed the file that the other was loading.

## Fix

- `make layout` draws the cells and measures their rules; `make merged` makes the merged netlists
  from the layouts, and `make all` runs both. The LVS faults of the cells keep `make layout` as
  their build, and the two circuit faults of `narif` that change a drawn cell build with
  `make merged`, so the benches simulate the patched cell.
- Each layout script runs with a temporary folder of its own, `build/tmp/CELL`.

## Runs

Each of the two `narif` faults was applied with `patch -p1` to a clone, built with `make merged`,
and its row run by `signoff sim signoff/narif.toml BENCH --corner C --samples 0 -j 1`:

- `caps_node1_ground_cap`: the merged array holds 310 MIM units against 366; `stab` at fast_hot
  gives cmfb_pm 42.47 deg, under its 45 deg.
- `ota_degeneration_half_length`: the merged ota's degeneration rppd is 53.25 um against 106.5 um;
  `ota_gain` at typ gives gm_per_side 5.898 uS, over its 4.66 uS.

`signoff run signoff/ota.toml` and `signoff run signoff/strongarm.toml` then each gave SIGNOFF PASS,
with their LVS fault caught.
