strongarm decision time, kickback and idle current on Crep
.include benches/blocks/replica_front.inc

.param vin=0.45 dvm=1
.param dv={dvm * 1m}
.param vprev={vin + (dv > 0 ? 20m : -20m)}

* Supplies
vdd vdd 0 {vdd}
vsa vsa 0 {vdd}

* References
* The first preload sets the opposite decision, so out must move at the second strobe.
vvcm vcm_src 0 {vin}
vth th_src 0 pwl(0 {vprev} 1u {vprev} 1.001u {vin - dv})
vcal in_src 0 0.42

* Control through the kit buffers
vrst rst_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
vclk clk_src 0 pwl(0 0 0.7u 0 0.701u {vdd} 0.9u {vdd} 0.901u 0 2.3u 0 2.301u {vdd} 2.6u {vdd}
+ 2.601u 0)
xbrst rst rst_src vdd 0 sg13g2_buf_1
xbclk clk clk_src vdd 0 sg13g2_buf_1
vchop chop 0 0
ven en 0 {vdd}

* Replica front end
xfront vcm_src th_src in_src capp capn vbp_rep chop rst en vdd vdd replica_front

* Device under test and its load
xdut capp capn clk out vsa 0 strongarm
xload out_buf out vdd 0 sg13g2_buf_1

* Start the SR latch from one side, since a balanced latch can stall the operating point
.nodeset v(out)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
let tdec_worst = 0
let against_worst = 0
let along_worst = 0
let residue_worst = 0
let idle_worst = 0
let cm_worst = 0
let wrong = 0

foreach level 0.35 0.45 0.6
  foreach sign 1 -1
    alterparam vin=$level
    alterparam dvm=$sign
    reset
    tran 1n 10u 0 5n
    let vd = v(capp) - v(capn)
    let vc = (v(capp) + v(capn)) / 2
    let xd = abs(v(xdut.xp) - v(xdut.xn))

    * Decision time from clk to out at half supply
    let half = v(vdd)[0] / 2
    meas tran tclk when v(clk)=$&half rise=2
    meas tran tout when v(out)=$&half cross=last
    let tdec = (tout - tclk) * 1e9

    * Decision direction
    meas tran vout find v(out) at=2.55u
    let good = (vout gt half) eq ($sign gt 0)
    if good eq 0
      let wrong = wrong + 1
    end

    * Differential kickback until the latch nodes part by 50 mV, and after reset
    * Past that point regeneration holds the decision, and the larger kick that follows only
    * pushes Crep the way it was decided.
    meas tran tlat when xd=0.05 td=2.3u rise=1
    meas tran vd_pre find vd at=2.29u
    meas tran vd_hi max vd from=2.29u to=$&tlat
    meas tran vd_lo min vd from=2.29u to=$&tlat
    meas tran vd_dec find vd at=$&tout
    meas tran vd_post find vd at=3.5u
    meas tran vcm_pre find vc at=2.29u
    meas tran vcm_hi max vc from=2.29u to=2.6u

    * Split the kick into the part that works against the input and the part that helps it
    let kickup = (vd_hi - vd_pre) * 1e6
    let kickdown = (vd_pre - vd_lo) * 1e6
    let against = kickdown
    let along = kickup
    if $sign lt 0
      let against = kickup
      let along = kickdown
    end
    let kickout = (vd_dec - vd_pre) * 1e6
    let residue = (vd_post - vd_pre) * 1e6
    let cmkick = (vcm_hi - vcm_pre) * 1e3

    * Idle current with clk low, once the tail node has settled
    meas tran iidle avg i(vsa) from=9u to=10u
    let idle = abs(iidle) * 1e9

    echo "case vin $level dv $sign mV: tdec $&tdec ns, kick against $&against uV, along $&along uV, at out $&kickout uV, residue $&residue uV, cm kick $&cmkick mV, idle $&idle nA, right $&good"
    if tdec gt tdec_worst
      let tdec_worst = tdec
    end
    if against gt against_worst
      let against_worst = against
    end
    if along gt along_worst
      let along_worst = along
    end
    if abs(residue) gt residue_worst
      let residue_worst = abs(residue)
    end
    if cmkick gt cm_worst
      let cm_worst = cmkick
    end
    if idle gt idle_worst
      let idle_worst = idle
    end
  end
end

echo "tdec_1mv_max_ns = $&tdec_worst"
echo "kick_against_max_uv = $&against_worst"
echo "kick_along_max_uv = $&along_worst"
echo "cm_kick_max_mv = $&cm_worst"
echo "kick_residue_max_uv = $&residue_worst"
echo "idle_clk_low_max_na = $&idle_worst"
echo "wrong_decisions = $&wrong"
.endc
.end
