Narif bias start-up

.param supply_start=0 ramp_start=1u ramp_time=1u wake_start=1u wake_time=1u

* supply and wake pin through their source impedances
Vsup vsup 0 pwl(0 {supply_start * vdd} {ramp_start} {supply_start * vdd}
+ {ramp_start + ramp_time} {vdd})
Rsup vsup vdd 0.5
Vwake wake 0 pwl(0 0 {wake_start} 0 {wake_start + wake_time} {vdd})
Rwake wake wake_in 1k

* logic drivers of the enable and of code 13
Xbuf_en en wake_in vdd 0 sg13g2_buf_1
Xbuf_c0 c0 vdd vdd 0 sg13g2_buf_1
Xbuf_c1 c1 0 vdd 0 sg13g2_buf_1
Xbuf_c2 c2 vdd vdd 0 sg13g2_buf_1
Xbuf_c3 c3 vdd vdd 0 sg13g2_buf_1
Xbuf_c4 c4 0 vdd 0 sg13g2_buf_1

Xbias vbp en c0 c1 c2 c3 c4 vdd 0 bias

* vbp gate load of five otas, each with two 6u/12.5u tails and two 1.5u/10u bias mirrors
* Their drains are held 0.4 V below the supply, where the input pair's sources sit. One tail is
* observed.
Edrain drain_ref 0 vdd 0 1
Vdrain drain_ref drain 0.4
Xtail0 tail0 vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Vmeas tail0 drain 0
Xtail1 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail2 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail3 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail4 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail5 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail6 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail7 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail8 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xtail9 drain vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
Xmirror0 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror1 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror2 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror3 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror4 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror5 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror6 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror7 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror8 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
Xmirror9 drain vbp vdd vdd sg13_lv_pmos w=1.5u l=10u

* wire of vbp at the top level
Cwire vbp 0 150f

.control
set num_threads=1
save vmeas#branch

* An event's time is the end of its supply ramp, or the wake edge, because the reference cannot
* reach its final current before the supply does.

* ramp the supply in 1 us with the wake pin tied to it
tran 50n 42u 0 50n
let iref = i(vmeas)
wrdata startup_ramp1.txt iref
echo ramp1 2e-06 > startup_events.txt

* ramp the supply in 100 us
alterparam ramp_time = 100u
alterparam wake_time = 100u
reset
tran 50n 141u 0 50n
let iref = i(vmeas)
wrdata startup_ramp100.txt iref
echo ramp100 1.01e-04 >> startup_events.txt

* raise the wake pin in 5 ns with the supply up
alterparam supply_start = 1
alterparam ramp_time = 1u
alterparam wake_start = 5u
alterparam wake_time = 5n
reset
tran 50n 45u 0 50n
let iref = i(vmeas)
wrdata startup_wake.txt iref
echo wake 5e-06 >> startup_events.txt
.endc
.end
