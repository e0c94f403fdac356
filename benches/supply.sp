Narif supply current
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* input at rest, small-signal unit for the code search
Vin sd 0 dc 0 ac 1
.param awake=1
Vwake wake 0 {awake * vdd}

.include benches/include/search.spice

.control
save i(Vdd) i(Vvcm)

* awake with the code held, averaged once settled
tran 50n 40u 20u
let idd = -i(Vdd)
wrdata supply_active.txt idd

* asleep with the clock running and the logic in kit cells, over ten clock periods
alterparam gates = 1
alterparam reset_start = 1
alterparam awake = 0
reset
tran 50n 16u 6u
let idd = -i(Vdd)
let ivcm = -i(Vvcm)
wrdata supply_pd.txt idd
wrdata supply_vcm.txt ivcm

* the vcm reference again with fsel high
alterparam fsel = 1
reset
tran 50n 16u 6u
let ivcm = -i(Vvcm)
wrdata supply_vcm25.txt ivcm
.endc
.end
