Device operating points behind the repsw and strongarm sizes

* Supplies
vdd vdd 0 {vdd}

* Comparator input device while it integrates
vtail tail 0 1.0
vg_in g_in 0 dc 0.45 ac 1
vd_in d_in 0 0.3
xin d_in g_in tail vdd sg13_lv_pmos w=20u l=2u ng=4

* Tail switch at full gate drive into a 1 V tail
vt_d t_d 0 1.0
xtail t_d 0 vdd vdd sg13_lv_pmos w=1u l=2u

* Output chopper switch drain seen from the ota side, both switch devices off
vsw_d sw_d 0 dc 0.45 ac 1
xsw_n sw_d 0 sw_s 0 sg13_lv_nmos w=1u l=0.13u
xsw_p sw_d vdd sw_s vdd sg13_lv_pmos w=2u l=0.13u
vsw_s sw_s 0 0.45

* Comparator input capacitance with clk low, seen from Crep
vcin_p cinp 0 dc 0.45 ac 1
vcin_n cinn 0 dc 0.45 ac 0
xsa cinp cinn 0 sa_out vdd 0 strongarm
.nodeset v(sa_out)=0

.control
set num_threads=1
op
let tail_ua = i(vt_d) * 1e6
echo "tail_ua = $&tail_ua"

* Input device gm/Id at half the tail current
dc vg_in 0.2 0.7 0.002
let id = i(vd_in)
let gm_over_id = deriv(ln(id))
let half_tail = op1.tail_ua * 0.5e-6
meas dc vg_half when id=$&half_tail
let gm_over_id_abs = abs(gm_over_id)
meas dc input_gm_over_id find gm_over_id_abs when id=$&half_tail

* Small-signal capacitances at 1 kHz
ac lin 1 1e3 1e3
let cgg = imag(-i(vg_in)) / (2 * pi * 1e3) * 1e15
let csw = imag(-i(vsw_d)) / (2 * pi * 1e3) * 1e15
echo "input_cgg_ff = $&cgg"
echo "switch_drain_ff = $&csw"
let cin_self = imag(-i(vcin_p)) / (2 * pi * 1e3) * 1e15
let cin_cross = imag(i(vcin_n)) / (2 * pi * 1e3) * 1e15
let cin_gnd = cin_self - cin_cross
echo "sa_cin_ground_ff = $&cin_gnd"
echo "sa_cin_cross_ff = $&cin_cross"
.endc
.end
