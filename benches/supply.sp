Narif supply current
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* input at rest, small-signal unit for the code search
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.include benches/include/search.spice

.control
save i(Vdd)

* awake with the code held, averaged once settled
tran 50n 40u 20u
let idd = -i(Vdd)
wrdata supply_active.txt idd
.endc
.end
