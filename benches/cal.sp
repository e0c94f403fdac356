Narif calibration at power-on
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

* calibrate in transient
tran 50n 68u
let supply = v(vdd)[length(v(vdd)) - 1]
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
