Narif start-up from a supply ramp and from wake
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* 50 mV differential at the input throughout
Vin sd 0 dc 50m

* wake pin, raised with the supply during the ramps
.param wake_at=1u wake_time=1u
Vwake wake 0 pwl(0 0 {wake_at} 0 {wake_at + wake_time} {vdd})

* Observe the reference through one more copy of the ota tail on vbp. It adds a tenth of the gate
* load that the ten tails already put there.
Xobserve observe xnarif.vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Vobserve observe 0 0

.control
save vobserve#branch outp outn

* An event's time is the end of its supply ramp, or the wake edge, because the reference cannot
* reach its final current before the supply does.

* ramp the supply in 1 us with the logic in reset, in kit cells, and its clock stopped
alterparam held = 1
alterparam clock_start = 1
alterparam gates = 1
alterparam gates_done = 0
alterparam reset_end = 1
alterparam supply_start = 0
reset
* Limit the step to 10 ns. Without it ngspice stops at slow_cold with a timestep too small as the
* supply passes 0.45 V.
tran 50n 42u 0 10n
let iref = i(vobserve)
let vout = v(outp) - v(outn)
wrdata startup_ramp1.txt iref
wrdata startup_out_ramp1.txt vout
echo ramp1 2e-06 > startup_events.txt

* ramp the supply in 100 us
alterparam ramp_time = 100u
alterparam wake_time = 100u
reset
tran 50n 141u
let iref = i(vobserve)
let vout = v(outp) - v(outn)
wrdata startup_ramp100.txt iref
wrdata startup_out_ramp100.txt vout
echo ramp100 1.01e-04 >> startup_events.txt

* raise the wake pin in 5 ns with the supply up and the code held
alterparam gates = 0
alterparam held_code4 = 1
alterparam supply_start = 1
alterparam ramp_time = 1u
alterparam wake_at = 5u
alterparam wake_time = 5n
reset
tran 50n 45u
let iref = i(vobserve)
let vout = v(outp) - v(outn)
wrdata startup_wake.txt iref
wrdata startup_out_wake.txt vout
echo wake 5e-06 >> startup_events.txt
.endc
.end
