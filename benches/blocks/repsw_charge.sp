repsw preload charge, chop loss and leakage
.include benches/blocks/replica_front.inc

* Supplies
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* References
vvcm vcm_src 0 0.40
vth th_src 0 0.544
vcal in_src 0 0.42

* Control through the kit buffers
* rst 0.5 to 2.5 us, chop toggles at 3.5 and 4.5 us, en falls at 5.5 us, state change at 7 us
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0 7u 0 7.001u {vdd})
vchop chop_src 0 pwl(0 0 3.5u 0 3.501u {vdd} 4.5u {vdd} 4.501u 0 7u 0 7.001u {vdd})
ven en_src 0 pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
xbrst rst rst_src vdd 0 sg13g2_buf_1
xbchop chop chop_src vdd 0 sg13g2_buf_1
xben en en_src vdd 0 sg13g2_buf_1

* With the ota load estimate, and with the switches alone
xfront vcm_src th_src in_src capp capn vbp_rep chop rst en vdut vdd replica_front cota=30f
xalone vcm_src th_src in_src capp0 capn0 vbp_rep0 chop rst en vdd vdd replica_front cota=1e-18

* Comparators on Crep, held in reset
vclk clk_src 0 0
xbclk clk clk_src vdd 0 sg13g2_buf_1
xsa capp capn clk sa_out vdd 0 strongarm
xsaload sa_buf sa_out vdd 0 sg13g2_buf_1
xsa0 capp0 capn0 clk sa_out0 vdd 0 strongarm
xsaload0 sa_buf0 sa_out0 vdd 0 sg13g2_buf_1

* Start as after a ramp that ended at the decision
.ic v(capp)=0.472 v(capn)=0.472 v(capp0)=0.472 v(capn0)=0.472

.control
set num_threads=1
tran 1n 8.5u
let vd = v(capp) - v(capn)
let vd0 = v(capp0) - v(capn0)

* Preload settling and charge injection
meas tran vd_before find vd at=2.49u
meas tran vd_after find vd at=3.4u
let pre_settle_mv = (vd_before + 0.144) * 1000
let pre_inject_mv = (vd_after - vd_before) * 1000
let pre_error_mv = (vd_after + 0.144) * 1000
echo "pre_settle_mv = $&pre_settle_mv"
echo "pre_inject_mv = $&pre_inject_mv"
echo "pre_error_mv = $&pre_error_mv"

* Chop loss in both directions
meas tran vd_chop1 find vd at=4.4u
meas tran vd_chop2 find vd at=5.4u
meas tran vd0_after find vd0 at=3.4u
meas tran vd0_chop1 find vd0 at=4.4u
let chop_up_mv = (vd_chop1 - vd_after) * 1000
let chop_down_mv = (vd_chop2 - vd_chop1) * 1000
let chop_loss_pct = 100 * (vd_chop1 - vd_after) / vd_after
let chop_loss_switch_pct = 100 * (vd0_chop1 - vd0_after) / vd0_after
echo "chop_up_mv = $&chop_up_mv"
echo "chop_down_mv = $&chop_down_mv"
echo "chop_loss_pct = $&chop_loss_pct"
echo "chop_loss_switch_pct = $&chop_loss_switch_pct"

* Leakage with the replica off
let idd_na = -1e9 * i(vdut)
let ivbp_na = 1e9 * i(v.xfront.vvbp)
meas tran idd_off_a_na avg idd_na from=6.2u to=7u
meas tran ivbp_off_a_na avg ivbp_na from=6.2u to=7u
meas tran idd_off_b_na avg idd_na from=7.7u to=8.5u
meas tran ivbp_off_b_na avg ivbp_na from=7.7u to=8.5u
meas tran vbp_on find v(vbp_rep) at=5.4u
meas tran vbp_rep_off find v(vbp_rep) at=6.9u
.endc
.end
