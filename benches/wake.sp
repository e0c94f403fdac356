Narif wake from power-down
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* 50 mV differential at the input throughout
.param wake_start=1 wake_low=70u wake_high=80u
Vin sd 0 dc 50m
Vwake wake 0 pwl(0 {wake_start * vdd} {wake_low} {wake_start * vdd} {wake_low + 5n} 0
+ {wake_high} 0 {wake_high + 5n} {vdd})

.control
save vdd code0 code1 code2 code3 code4 cal_en cal_done bias_en rep_rst chop strobe outp outn
save xnarif.xbq.xg2.asleep

* calibrate, sleep for 10 us and wake
tran 50n 120u
let vout = v(outp) - v(outn)
wrdata wake_calibrated.txt vout
echo calibrated 80e-6 > wake_events.txt

* record the sleep entry of the output integrator
let enable = v(bias_en)
let asleep = v(xnarif.xbq.xg2.asleep)
wrdata wake_sleep.txt enable asleep

* hold the code and start asleep from the DC operating point, then wake after 5 us
let supply = v(vdd)[length(v(vdd)) - 1]
foreach name code0 code1 code2 code3 code4 cal_en cal_done rep_rst chop strobe
  let level = v($name)[length(v($name)) - 1]
  let logic = level / supply
  alterparam held_$name = $&logic
end
alterparam held = 1
alterparam wake_start = 0
alterparam wake_low = 1u
alterparam wake_high = 5u
reset
tran 50n 45u
let vout = v(outp) - v(outn)
wrdata wake_asleep.txt vout
echo asleep 5e-6 >> wake_events.txt

* the same start with the 25 kHz banks in, recorded apart
* An ideal Butterworth at 25 kHz takes 42 us to reach 1%, so the record runs 100 us past the edge.
alterparam fsel = 1
reset
tran 50n 105u
let vout = v(outp) - v(outn)
wrdata wake25_asleep.txt vout
echo asleep 5e-6 > wake25_events.txt
.endc
.end
