Narif feedback loop stability
.include netlists/biquad.spice
.include netlists/replica.spice

* trim code and its bits
.param code=13
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16)}

* The replica's loop runs at rep_code, the highest code that any corner or crossing reaches, where
* its margin is least.
.param rep_code=29
.csparam rep_code_value={rep_code}
.param rep_bit0={rep_code - 2 * floor(rep_code / 2)} rep_bit1={floor(rep_code / 2) - 2 * floor(rep_code / 4)}
.param rep_bit2={floor(rep_code / 4) - 2 * floor(rep_code / 8)} rep_bit3={floor(rep_code / 8) - 2 * floor(rep_code / 16)}
.param rep_bit4={floor(rep_code / 16)}

* injection amplitudes: run 1 series voltage, run 2 shunt current
.param vac=1 iac=0

* supply and code levels
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbon bon 0 0
Vbhold bhold 0 {vdd}
Vc0 c0 0 {vdd * bit0}
Vc1 c1 0 {vdd * bit1}
Vc2 c2 0 {vdd * bit2}
Vc3 c3 0 {vdd * bit3}
Vc4 c4 0 {vdd * bit4}
Vvcm vcm_ref 0 0.4

* Common-mode loop of node 1, all three loops broken at once
* Each circuit below has its own bias, so an injection in one cannot reach another through vbp.
Xbias_cm vbp_cm en c0 c1 c2 c3 c4 vdd 0 bias
Rvcm_cm vcm_ref vcm_cm 10k
Rinp_cm vcm_ref inp_cm 1k
Rinn_cm vcm_ref inn_cm 1k
Xfilter inp_cm inn_cm outp_cm outn_cm n1p_cm n1n_cm vcm_cm vbp_cm cm1o cm1c cm2 cm2 en bon bhold vdd 0 biquad
Cadp_cm outp_cm 0 0.25p
Cadn_cm outn_cm 0 0.25p
VZcm cm1c cm1o dc 0 ac {vac}
IZcm 0 cm1c dc 0 ac {iac}

* NMOS cascode boost loop of one integrator, outp side
Xbias_n vbp_n en c0 c1 c2 c3 c4 vdd 0 bias
Rvcm_n vcm_ref vcm_n 10k
Rsp_n vcm_ref sp_n 1k
Rsn_n vcm_ref sn_n 1k
Csp_n sp_n inp_n 1
Csn_n sn_n inn_n 1
Lfbp_n outp_n inn_n 1e15
Lfbn_n outn_n inp_n 1e15
Xint_n inp_n inn_n outp_n outn_n vcm_n cm_n cm_n vbp_n nbo_n ncg_n pb_n pb_n en vdd 0 ota
XC2a_n outp_n outn_n cap_cmim w=55.9u l=55.9u
XC2b_n outn_n outp_n cap_cmim w=55.9u l=55.9u
XC2p_n outp_n 0 cap_cmim w=25.75u l=25.75u
XC2n_n outn_n 0 cap_cmim w=25.75u l=25.75u
XW2p_n outp_n 0 cparasitic c=30f
XW2n_n outn_n 0 cparasitic c=30f
Cadp_n outp_n 0 0.25p
Cadn_n outn_n 0 0.25p
Xnext_n outn_n outp_n nextp_n nextn_n vcm_n cmx_n cmx_n vbp_n nbx_n nbx_n pbx_n pbx_n en vdd 0 ota
Lnextp_n nextp_n vcm_ref 1e15
Lnextn_n nextn_n vcm_ref 1e15
Cnextp_n nextp_n 0 10p
Cnextn_n nextn_n 0 10p
VZn ncg_n nbo_n dc 0 ac {vac}
IZn 0 ncg_n dc 0 ac {iac}

* PMOS cascode boost loop of one integrator, outp side
Xbias_p vbp_p en c0 c1 c2 c3 c4 vdd 0 bias
Rvcm_p vcm_ref vcm_p 10k
Rsp_p vcm_ref sp_p 1k
Rsn_p vcm_ref sn_p 1k
Csp_p sp_p inp_p 1
Csn_p sn_p inn_p 1
Lfbp_p outp_p inn_p 1e15
Lfbn_p outn_p inp_p 1e15
Xint_p inp_p inn_p outp_p outn_p vcm_p cm_p cm_p vbp_p nb_p nb_p pbo_p pcg_p en vdd 0 ota
XC2a_p outp_p outn_p cap_cmim w=55.9u l=55.9u
XC2b_p outn_p outp_p cap_cmim w=55.9u l=55.9u
XC2p_p outp_p 0 cap_cmim w=25.75u l=25.75u
XC2n_p outn_p 0 cap_cmim w=25.75u l=25.75u
XW2p_p outp_p 0 cparasitic c=30f
XW2n_p outn_p 0 cparasitic c=30f
Cadp_p outp_p 0 0.25p
Cadn_p outn_p 0 0.25p
Xnext_p outn_p outp_p nextp_p nextn_p vcm_p cmx_p cmx_p vbp_p nbx_p nbx_p pbx_p pbx_p en vdd 0 ota
Lnextp_p nextp_p vcm_ref 1e15
Lnextn_p nextn_p vcm_ref 1e15
Cnextp_p nextp_p 0 10p
Cnextn_p nextn_p 0 10p
VZp pcg_p pbo_p dc 0 ac {vac}
IZp 0 pcg_p dc 0 ac {iac}

* Common-mode loop of the replica, ramping with the comparator on its plates
* The references come through their source impedances, and the inductor across Crep holds the open
* integrator's differential level at DC only.
Vr0 r0 0 {vdd * rep_bit0}
Vr1 r1 0 {vdd * rep_bit1}
Vr2 r2 0 {vdd * rep_bit2}
Vr3 r3 0 {vdd * rep_bit3}
Vr4 r4 0 {vdd * rep_bit4}
Xbias_rep vbp_rep en r0 r1 r2 r3 r4 vdd 0 bias
Rvcm_rep vcm_ref vcm_rep 10k
Vcin_rep cal_in_ref 0 0.42
Rcin_rep cal_in_ref cal_in_rep 1k
Vcth_rep cal_th_ref 0 0.543
Rcth_rep cal_th_ref cal_th_rep 1k
Vchop_rep chop_rep 0 0
Vrst_rep rst_rep 0 0
Vstrobe_rep strobe_rep 0 0
Xrep cal_in_rep cal_th_rep vcm_rep capp_rep capn_rep vbp_rep chop_rep rst_rep en rep_cmo rep_cmc vdd 0
+ replica
Lrep capp_rep capn_rep 1e15

* one capacitor array for the filter and the replica, as at the top
Xcaps n1p_cm n1n_cm outp_cm outn_cm capp_rep capn_rep 0 caps
Xcmp_rep capp_rep capn_rep strobe_rep decision_rep vdd 0 strongarm
VZrep rep_cmc rep_cmo dc 0 ac {vac}
IZrep 0 rep_cmc dc 0 ac {iac}

.control
set num_threads=1
set rep_code = "$&rep_code_value"
save cm1o cm1c nbo_n ncg_n pbo_p pcg_p rep_cmo rep_cmc vzcm#branch vzn#branch vzp#branch vzrep#branch
echo "code $rep_code" > stab_rep_code.txt

* The open integrator's own output resistance takes the boost loop gain down below a few
* hundred hertz (in the filter the node sits at 1/Gm), so the sweep starts at 100 Hz.
foreach k 00 13 31
  alterparam code = $k
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 20 100 1g
  let va = v(cm1o)
  let vb = v(cm1c)
  wrdata stab_cmfb_c{$k}_v.txt va vb
  let va = v(nbo_n)
  let vb = v(ncg_n)
  wrdata stab_boost_n_c{$k}_v.txt va vb
  let va = v(pbo_p)
  let vb = v(pcg_p)
  wrdata stab_boost_p_c{$k}_v.txt va vb
  let va = v(rep_cmo)
  let vb = v(rep_cmc)
  wrdata stab_rep_cmfb_v.txt va vb

  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 100 1g
  let iz = i(vzcm)
  wrdata stab_cmfb_c{$k}_i.txt iz
  let iz = i(vzn)
  wrdata stab_boost_n_c{$k}_i.txt iz
  let iz = i(vzp)
  wrdata stab_boost_p_c{$k}_i.txt iz
  let iz = i(vzrep)
  wrdata stab_rep_cmfb_i.txt iz
end
.endc
.end
