* Replica switches

.subckt repsw cal_in cal_th vcm inp_ota inn_ota outp_ota outn_ota capp capn vbp vbp_rep chop rst
+ en vdd vss

* Control inverters
* The logic drives only switch gates of a few fF, so it is sized for leakage. At fast_hot a
* minimum NMOS leaks about 1 nA/um, and a PMOS at l=0.3u five times less than at l=0.13u.
xrstb_n rstb rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xrstb_p rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xrsti_n rsti rstb vss vss sg13_lv_nmos w=0.15u l=0.13u
xrsti_p rsti rstb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xchopb_n chopb chop vss vss sg13_lv_nmos w=0.15u l=0.13u
xchopb_p chopb chop vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xenb_n enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xenb_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xeni_n eni enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xeni_p eni enb vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Straight phase, NOR(chop, s1)
* Each NOR also pulls its stack node to vss while the rail-side PMOS is off. Only leakage would
* set that node otherwise, and at slow_cold that leaves the held state without an operating point.
* The feedback is taken after both gate drivers, so the cross phase starts only when the straight
* switches are off and the four capacitor nodes are never shorted.
xx0_na x0 chop vss vss sg13_lv_nmos w=0.15u l=0.13u
xx0_nb x0 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xx0_pa x0_m chop vdd vdd sg13_lv_pmos w=1.2u l=0.3u
xx0_pb x0 s1 x0_m vdd sg13_lv_pmos w=1.2u l=0.3u
xx0_nm x0_m chop vss vss sg13_lv_nmos w=0.15u l=0.3u
xx0b_n x0b x0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xx0b_p x0b x0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xs0_n s0 x0b vss vss sg13_lv_nmos w=0.15u l=0.13u
xs0_p s0 x0b vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Cross phase, NOR(chopb, s0)
xx1_na x1 chopb vss vss sg13_lv_nmos w=0.15u l=0.13u
xx1_nb x1 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xx1_pa x1_m chopb vdd vdd sg13_lv_pmos w=1.2u l=0.3u
xx1_pb x1 s0 x1_m vdd sg13_lv_pmos w=1.2u l=0.3u
xx1_nm x1_m chopb vss vss sg13_lv_nmos w=0.15u l=0.3u
xx1b_n x1b x1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xx1b_p x1b x1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xs1_n s1 x1b vss vss sg13_lv_nmos w=0.15u l=0.13u
xs1_p s1 x1b vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Input gates, cal_in to inp_ota on NAND(s0, rstb)
xap_na ap s0 ap_m vss sg13_lv_nmos w=0.3u l=0.13u
xap_nb ap_m rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
xap_pa ap s0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xap_pb ap rstb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xa_n a ap vss vss sg13_lv_nmos w=0.15u l=0.13u
xa_p a ap vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Input gates, cal_in to inn_ota on NAND(s1, rstb)
xbp_na bp s1 bp_m vss sg13_lv_nmos w=0.3u l=0.13u
xbp_nb bp_m rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
xbp_pa bp s1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xbp_pb bp rstb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xb_n b bp vss vss sg13_lv_nmos w=0.15u l=0.13u
xb_p b bp vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Input gates, vcm to inp_ota on NOR(s1, rst)
xcp_na cp s1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcp_nb cp rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xcp_pa cp_m s1 vdd vdd sg13_lv_pmos w=1.2u l=0.3u
xcp_pb cp rst cp_m vdd sg13_lv_pmos w=1.2u l=0.3u
xcp_nm cp_m s1 vss vss sg13_lv_nmos w=0.15u l=0.3u
xc_n c cp vss vss sg13_lv_nmos w=0.15u l=0.13u
xc_p c cp vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Input gates, vcm to inn_ota on NOR(s0, rst)
xdp_na dp s0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp_nb dp rst vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp_pa dp_m s0 vdd vdd sg13_lv_pmos w=1.2u l=0.3u
xdp_pb dp rst dp_m vdd sg13_lv_pmos w=1.2u l=0.3u
xdp_nm dp_m s0 vss vss sg13_lv_nmos w=0.15u l=0.3u
xd_n d dp vss vss sg13_lv_nmos w=0.15u l=0.13u
xd_p d dp vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* Input chopper
* Only gate charge of the ota's input pair flows here, so small switches do.
xinp_cal_n inp_ota a cal_in vss sg13_lv_nmos w=0.5u l=0.13u
xinp_cal_p inp_ota ap cal_in vdd sg13_lv_pmos w=1u l=0.13u
xinn_cal_n inn_ota b cal_in vss sg13_lv_nmos w=0.5u l=0.13u
xinn_cal_p inn_ota bp cal_in vdd sg13_lv_pmos w=1u l=0.13u
xinp_vcm_n inp_ota c vcm vss sg13_lv_nmos w=0.5u l=0.13u
xinp_vcm_p inp_ota cp vcm vdd sg13_lv_pmos w=1u l=0.13u
xinn_vcm_n inn_ota d vcm vss sg13_lv_nmos w=0.5u l=0.13u
xinn_vcm_p inn_ota dp vcm vdd sg13_lv_pmos w=1u l=0.13u

* Output chopper
* Kept small because every fF on the ota side loses 0.02% of the voltage across Crep at the chop.
* Ron under 30 kOhm keeps Gm Ron far below 1, so the ota's loops still see a capacitive load.
xstr_p_n outp_ota s0 capp vss sg13_lv_nmos w=1u l=0.13u
xstr_p_p outp_ota x0b capp vdd sg13_lv_pmos w=2u l=0.13u
xstr_n_n outn_ota s0 capn vss sg13_lv_nmos w=1u l=0.13u
xstr_n_p outn_ota x0b capn vdd sg13_lv_pmos w=2u l=0.13u
xcrs_p_n outp_ota s1 capn vss sg13_lv_nmos w=1u l=0.13u
xcrs_p_p outp_ota x1b capn vdd sg13_lv_pmos w=2u l=0.13u
xcrs_n_n outn_ota s1 capp vss sg13_lv_nmos w=1u l=0.13u
xcrs_n_p outn_ota x1b capp vdd sg13_lv_pmos w=2u l=0.13u

* Preload switches
* Sized for 12 kOhm at 0.6 V in slow_cold, so 10 pF behind the 10 kOhm reference settles over
* 9 time constants in 2 us. Both sides are equal, so their charge injection is alike.
xpre_p_n capp rsti vcm vss sg13_lv_nmos w=2u l=0.13u
xpre_p_p capp rstb vcm vdd sg13_lv_pmos w=4u l=0.13u
xpre_n_n capn rsti cal_th vss sg13_lv_nmos w=2u l=0.13u
xpre_n_p capn rstb cal_th vdd sg13_lv_pmos w=4u l=0.13u

* Bias enable
* Long channels cut the leakage from vbp_rep at vdd into vbp while the filter runs alone. The
* pull-up holds only the replica's gate line.
xen_n vbp_rep eni vbp vss sg13_lv_nmos w=0.5u l=1u
xen_p vbp_rep enb vbp vdd sg13_lv_pmos w=1u l=1u
xoff vbp_rep eni vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* Wire loads
xw_capp capp vss cparasitic c=6f
xw_capn capn vss cparasitic c=6f
xw_outp outp_ota vss cparasitic c=2f
xw_outn outn_ota vss cparasitic c=2f
xw_inp inp_ota vss cparasitic c=2f
xw_inn inn_ota vss cparasitic c=2f
xw_calin cal_in vss cparasitic c=3f
xw_calth cal_th vss cparasitic c=3f
xw_vcm vcm vss cparasitic c=3f
xw_vbp vbp_rep vss cparasitic c=5f

.ends repsw
