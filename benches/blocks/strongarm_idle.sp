strongarm idle current with clk low after a decision each way

* Supplies, one per comparator
vdd vdd 0 {vdd}
vhigh vhigh 0 {vdd}
vlow vlow 0 {vdd}

* Inputs 5 mV apart around 0.45 V through 10 kOhm onto 10 pF per side
vp sp 0 0.4525
vn sn 0 0.4475
rp sp inp 10k
rn sn inn 10k
xcp inp 0 cap_cmim w=81.65u l=81.65u
xcn inn 0 cap_cmim w=81.65u l=81.65u

* One strobe from 100 ns to 300 ns, then clk low
vclk clk_src 0 pwl(0 0 100n 0 100.1n {vdd} 300n {vdd} 300.1n 0)
xbclk clk clk_src vdd 0 sg13g2_buf_1

* One comparator decides high, the other low
xhigh inp inn clk out_high vhigh 0 strongarm
xlow inn inp clk out_low vlow 0 strongarm
xload_high buf_high out_high vdd 0 sg13g2_buf_1
xload_low buf_low out_low vdd 0 sg13g2_buf_1
.nodeset v(out_high)=0 v(out_low)={vdd}

* Idle current once the floating tail has settled
.meas tran out_high_v find v(out_high) at=100u
.meas tran out_low_v find v(out_low) at=100u
.meas tran idle_high_na avg par('-1e9 * i(vhigh)') from=90u to=100u
.meas tran idle_low_na avg par('-1e9 * i(vlow)') from=90u to=100u
.meas tran idle_high_10us_na avg par('-1e9 * i(vhigh)') from=9u to=10u

.control
set num_threads=1
tran 1n 100u 0 200n
.endc
.end
