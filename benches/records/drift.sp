Narif corner drift after calibration
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* filter input at rest, unit differential for .ac
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.control
set num_threads=1
save vdd code0 code1 code2 code3 code4 cal_en cal_done rep_rst chop strobe cmp outp outn

* calibrate in transient at the run's corner
tran 50n 68u
let supply = v(vdd)[length(v(vdd)) - 1]
echo supply $&supply > drift_levels.txt
foreach name code0 code1 code2 code3 code4 cal_en cal_done rep_rst chop strobe cmp
  let level = v($name)[length(v($name)) - 1]
  let logic = level / supply
  echo $name $&level >> drift_levels.txt
  alterparam held_$name = $&logic
end
alterparam held = 1

* hold the code and sweep the temperature at the run's supply
* A temperature set by option holds only until the next reset, so it follows each reset.
foreach celsius 0 27 70
  reset
  option temp = $celsius
  ac dec 50 1k 1meg
  let h = v(outp) - v(outn)
  wrdata drift_temp_{$celsius}.txt h
  destroy all
end

* hold the code and sweep the supply at the run's temperature
foreach supply 1.14 1.2 1.32
  alterparam vdd = $supply
  reset
  ac dec 50 1k 1meg
  let h = v(outp) - v(outn)
  wrdata drift_supply_{$supply}.txt h
  destroy all
end
.endc
.end
