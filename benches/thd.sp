Narif distortion at full scale
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* 100 mVpp differential at 10 kHz, small-signal unit for the code search
Vin sd 0 dc 0 ac 1 sin(0 50m 10k)
Vwake wake 0 {vdd}

.include benches/include/search.spice

.control
save outp outn
echo freq 10e3 > thd_settings.txt
echo cycles 2 >> thd_settings.txt

* settle one cycle, then record two
tran 100n 300u 0 100n
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout

* the same input with the 25 kHz banks in
alterparam fsel = 1
reset
tran 100n 300u 0 100n
let vout = v(outp) - v(outn)
wrdata thd_out25.txt vout
.endc
.end
