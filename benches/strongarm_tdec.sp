Narif comparator decision time at 1 mV

.param vin=0.4 dvm=1
.param dv={dvm * 1m}
.param dprev={-dvm * 20m}

* Supplies
vdd vdd 0 {vdd}

* Plates of 10 pF per side through 10 kOhm
* The first strobe decides the other way, then the plates step to vin +- dv/2 and settle for 12 time
* constants before the second strobe.
vp sp 0 pwl(0 {vin + dprev / 2} 1u {vin + dprev / 2} 1.001u {vin + dv / 2})
vn sn 0 pwl(0 {vin - dprev / 2} 1u {vin - dprev / 2} 1.001u {vin - dv / 2})
rp sp inp 10k
rn sn inn 10k
xcp inp 0 cap_cmim w=81.65u l=81.65u
xcn inn 0 cap_cmim w=81.65u l=81.65u

* Two strobes through the kit buffer
vclk clk_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.7u {vdd} 0.701u 0 2.2u 0 2.201u {vdd} 2.7u {vdd}
+ 2.701u 0)
xbclk clk clk_src vdd 0 sg13g2_buf_1

* Device under test and its load
xdut inp inn clk out vdd 0 strongarm
xload out_buf out vdd 0 sg13g2_buf_1

.control
set num_threads=1
let worst = 0
let wrong = 0

foreach level 0.35 0.4 0.45
  foreach sign 1 -1
    alterparam vin=$level
    alterparam dvm=$sign
    reset
    tran 0.5n 2.8u 0 1n

    * Strobe to out, both at half supply
    let half = v(vdd)[0] / 2
    meas tran tclk when v(clk)=$&half rise=2
    meas tran tout when v(out)=$&half td=2.2u cross=1
    let tdec = (tout - tclk) * 1e9

    * Decision direction at the end of the strobe
    meas tran vout find v(out) at=2.65u
    let right = (vout gt half) eq ($sign gt 0)
    if right eq 0
      let wrong = wrong + 1
    end
    echo "case vin $level V, dv $sign mV: $&tdec ns, right $&right"
    if tdec gt worst
      let worst = tdec
    end
  end
end

echo "tdec_ns = $&worst"
echo "wrong_decisions = $&wrong"
.endc
.end
