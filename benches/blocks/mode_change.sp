Narif corner change while awake
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* 100 mVpp differential at 10 kHz
Vin sd 0 dc 0 sin(0 50m 10k)
Vwake wake 0 {vdd}
.csparam supply={vdd}

.control
save outp outn fsel

* hold code 11, where cal lands at typ
alterparam held = 1
alterparam held_code0 = 1
alterparam held_code1 = 1
alterparam held_code3 = 1
reset

* raise fsel at 200 us and lower it at 600 us
alter @vfsel[pwl] = [ 0 0 200u 0 200.005u $&supply 600u $&supply 600.005u 0 ]
tran 100n 1000u 0 100n
let vout = v(outp) - v(outn)
wrdata mode_out.txt vout
echo freq 10e3 > mode_events.txt
echo rise 200e-6 >> mode_events.txt
echo fall 600e-6 >> mode_events.txt
echo end 1000e-6 >> mode_events.txt
.endc
.end
