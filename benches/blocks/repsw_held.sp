repsw node levels in the held and asleep states

* Supplies and references as the top-level testbench drives them
vdd vdd 0 {vdd}
vvcm vcm_ref 0 0.4
rvcm vcm_ref vcm 10k
vcin cal_in_ref 0 0.42
rcin cal_in_ref cal_in 1k
vcth cal_th_ref 0 0.544
rcth cal_th_ref cal_th 1k

* Held: en and rst low, bias line at vdd, chop at either level
.param chop_level=0
vvbp vbp 0 {vdd}
ven en 0 0
vrst rst 0 0
vchop chop 0 {chop_level * vdd}
xdut cal_in cal_th vcm inp_ota inn_ota outp_ota outn_ota capp capn vbp vbp_rep chop rst en vdd 0
+ repsw

* Sleep pins of the powered-down ota on its outputs
xpin_outp outp_ota vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u
xpin_outn outn_ota vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u

* Test currents, one for each node
i_rstb 0 xdut.rstb 0
i_rsti 0 xdut.rsti 0
i_chopb 0 xdut.chopb 0
i_enb 0 xdut.enb 0
i_eni 0 xdut.eni 0
i_x0 0 xdut.x0 0
i_x0_m 0 xdut.x0_m 0
i_x0b 0 xdut.x0b 0
i_s0 0 xdut.s0 0
i_x1 0 xdut.x1 0
i_x1_m 0 xdut.x1_m 0
i_x1b 0 xdut.x1b 0
i_s1 0 xdut.s1 0
i_ap 0 xdut.ap 0
i_ap_m 0 xdut.ap_m 0
i_a 0 xdut.a 0
i_bp 0 xdut.bp 0
i_bp_m 0 xdut.bp_m 0
i_b 0 xdut.b 0
i_cp 0 xdut.cp 0
i_cp_m 0 xdut.cp_m 0
i_c 0 xdut.c 0
i_dp 0 xdut.dp 0
i_dp_m 0 xdut.dp_m 0
i_d 0 xdut.d 0
i_inp_ota 0 inp_ota 0
i_inn_ota 0 inn_ota 0
i_outp_ota 0 outp_ota 0
i_outn_ota 0 outn_ota 0
i_capp 0 capp 0
i_capn 0 capn 0
i_vbp_rep 0 vbp_rep 0

.control
set num_threads=1
set worst = 0
set weak = 0

* Step 1 pA into each node in turn, at both chop levels
foreach level 0 1
  alterparam chop_level = $level
  reset
  foreach node rstb rsti chopb enb eni x0 x0_m x0b s0 x1 x1_m x1b s1 ap ap_m a bp bp_m b cp cp_m c dp dp_m d
    op
    let before = v(xdut.$node)
    set before = $&before
    alter i_$node dc = 1p
    op
    alter i_$node dc = 0
    let shift = abs(v(xdut.$node) - $before) * 1e3
    echo "chop $level: $node at $before V, $&shift mV/pA"
    if shift gt $worst
      set worst = $&shift
    end
    if shift gt 1
      let count = $weak + 1
      set weak = $&count
    end
  end
  foreach node inp_ota inn_ota outp_ota outn_ota capp capn vbp_rep
    op
    let before = v($node)
    set before = $&before
    alter i_$node dc = 1p
    op
    alter i_$node dc = 0
    let shift = abs(v($node) - $before) * 1e3
    echo "chop $level: $node at $before V, $&shift mV/pA"
    if shift gt $worst
      set worst = $&shift
    end
    if shift gt 1
      let count = $weak + 1
      set weak = $&count
    end
  end
end

echo "held_shift_max_mv_per_pa = $worst"
echo "held_weak_nodes = $weak"
.endc
.end
