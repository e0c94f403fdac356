Narif untrimmed output offset
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* inputs shorted at their common mode, small-signal unit for the code search
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.include benches/include/search.spice

.control
* print the differential output at the held code
op
let offset = (v(outp) - v(outn)) * 1000
let common = (v(outp) + v(outn)) / 2
echo "offset_mv = $&offset"
echo "out_cm_v = $&common"
.endc
.end
