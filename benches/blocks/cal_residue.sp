Narif calibration with its strobe residues
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* filter input at rest, unit differential for .ac
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.control
save vdd code0 code1 code2 code3 code4 cal_en cal_done bias_en rep_rst chop strobe cmp outp outn
+ xnarif.capp xnarif.capn cal_th vcm

* calibrate in transient
tran 50n 68u
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let plates = v(xnarif.capp) - v(xnarif.capn)
let aim = v(cal_th) - v(vcm)

* residue on the comparator at each strobe, bit 4 first
foreach bit 4 3 2 1 0
  let edge = 5 - $bit
  meas tran strobe_at when v(strobe) = $&half rise=$&edge
  meas tran residue find plates at=$&strobe_at
  let residue_mv = 1000 * residue
  echo "residue_bit{$bit}_mv = $&residue_mv"
end

* preload against the aim at the end of each rep_rst, and the step at each chop
foreach bit 4 3 2 1 0
  let edge = 5 - $bit
  meas tran release_at when v(rep_rst) = $&half fall=$&edge
  let before_release = release_at - 20n
  meas tran preload find plates at=$&before_release
  meas tran preload_aim find aim at=$&before_release
  let preload_error_mv = 1000 * (preload + preload_aim)
  let pins_mv = 1000 * preload_aim
  echo "preload_error_bit{$bit}_mv = $&preload_error_mv"
  echo "pins_bit{$bit}_mv = $&pins_mv"
  meas tran chop_at when v(chop) = $&half rise=$&edge
  let early = chop_at - 600n
  let late = chop_at - 100n
  meas tran ramp_early find plates at=$&early
  meas tran ramp_late find plates at=$&late
  let early = chop_at + 100n
  let late = chop_at + 600n
  meas tran next_early find plates at=$&early
  meas tran next_late find plates at=$&late
  let slope_before = (ramp_late - ramp_early) / 500n
  let slope_after = (next_late - next_early) / 500n
  let chop_step_mv = 1000 * ((next_early - 100n * slope_after) - (ramp_late + 100n * slope_before))
  let chop_level_mv = 1000 * (ramp_late + 100n * slope_before)
  echo "chop_step_bit{$bit}_mv = $&chop_step_mv"
  echo "chop_level_bit{$bit}_mv = $&chop_level_mv"
end
echo > cal_levels.txt
foreach name code0 code1 code2 code3 code4 cal_en cal_done rep_rst chop strobe cmp
  let level = v($name)[length(v($name)) - 1]
  let logic = level / supply
  echo $name $&level >> cal_levels.txt
  alterparam held_$name = $&logic
end
alterparam held = 1

* hold that state for the small-signal response
reset
ac dec 50 1k 1meg
let h = v(outp) - v(outn)
wrdata cal_ac.txt h

* the same code with the 25 kHz banks in, from the passband
alterparam fsel = 1
reset
ac dec 50 100 1meg
let h = v(outp) - v(outn)
wrdata cal_ac25.txt h
.endc
.end
