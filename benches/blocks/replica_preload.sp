Replica preload, release and chop with the ota, over the trim codes
.include netlists/replica.spice

.param code=13

* Supplies
vdd vdd 0 {vdd}

* References as the top-level testbench drives them
vvcm vcm_ref 0 0.4
rvcm vcm_ref vcm 10k
vcin cal_in_ref 0 0.42
rcin cal_in_ref cal_in 1k
vcth cal_th_ref 0 0.544
rcth cal_th_ref cal_th 1k

* Code levels
vc0 c0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 c1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 c2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 c3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 c4 0 {vdd * floor(code / 16)}

* One bit of the search through the kit buffers
* rst from 2 to 4 us, chop at 8 us, strobe at 12 us
ven en_src 0 {vdd}
vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vchop chop_src 0 pwl(0 0 8u 0 8.001u {vdd})
vstb stb_src 0 pwl(0 0 12u 0 12.001u {vdd} 12.5u {vdd} 12.501u 0)
xben en en_src vdd 0 sg13g2_buf_1
xbrst rst rst_src vdd 0 sg13g2_buf_1
xbchop chop chop_src vdd 0 sg13g2_buf_1
xbstb stb stb_src vdd 0 sg13g2_buf_1

* Bias, replica and comparator
xbias vbp en c0 c1 c2 c3 c4 vdd 0 bias
xrep cal_in cal_th vcm capp capn vbp chop rst en cmr cmr vdd 0 replica
xcaps 0 0 0 0 capp capn 0 caps
xcmp capp capn stb decision vdd 0 strongarm
xload decision_buf decision vdd 0 sg13g2_buf_1
.nodeset v(decision)=0

.control
set num_threads=1
foreach value 4 13 27
  alterparam code=$value
  reset
  tran 2n 13u 0 10n
  let vd = v(capp) - v(capn)

  * Preload against the ideal, and the pull on the vcm pin
  meas tran vd_rst find vd at=3.99u
  meas tran vcm_rst find v(vcm) at=3.99u
  let preload_mv = (vd_rst + 0.144) * 1e3
  let vcm_dip_mv = (0.4 - vcm_rst) * 1e3

  * Step at the release, from the ramp extrapolated back to 4 us
  meas tran ra find vd at=4.5u
  meas tran rb find vd at=5.5u
  let release_mv = (ra - (rb - ra) / 2 - vd_rst) * 1e3

  * Step at the chop, from the ramps on either side extrapolated to 8 us
  meas tran ba find vd at=6.9u
  meas tran bb find vd at=7.9u
  meas tran aa find vd at=8.1u
  meas tran ab find vd at=9.1u
  let before = bb + (bb - ba) * 0.1
  let after = aa - (ab - aa) * 0.1
  let chop_mv = (after - before) * 1e3
  let chop_pct = 100 * (after - before) / before

  meas tran vd_end find vd at=11.99u
  let end_mv = vd_end * 1e3
  echo "code $value: preload off by $&preload_mv mV, vcm dip $&vcm_dip_mv mV, release step $&release_mv mV, chop step $&chop_mv mV ($&chop_pct %), end $&end_mv mV"
  echo "preload_error_code{$value}_mv = $&preload_mv"
  echo "chop_loss_code{$value}_pct = $&chop_pct"
end
.endc
.end
