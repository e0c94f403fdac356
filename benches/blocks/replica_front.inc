* Replica front end around repsw

* cota is the estimated output capacitance of the ota per side.
.subckt replica_front vcm_src th_src in_src capp capn vbp_rep chop rst en vdut vdd
+ params: cota=30f

* Reference source impedances
rvcm vcm_src vcm 10k
rth th_src cal_th 10k
rin in_src cal_in 10k

* Bias line with the diode of the bias cell
* The diode carries about 0.8 uA from an rhigh load in place of the DAC.
xdiode vbp_d vbp_d vdd vdd sg13_lv_pmos w=6u l=10u
xrbias vbp_d 0 0 rhigh w=0.5u l=300u
vvbp vbp_d vbp 0

* Tail gates of the replica ota on vbp_rep
xtail1 vdd vbp_rep vdd vdd sg13_lv_pmos w=6u l=10u
xtail2 vdd vbp_rep vdd vdd sg13_lv_pmos w=6u l=10u
xtail3 vdd vbp_rep vdd vdd sg13_lv_pmos w=6u l=10u
xtail4 vdd vbp_rep vdd vdd sg13_lv_pmos w=6u l=10u

* Switches
xsw cal_in cal_th vcm inp_ota inn_ota outp_ota outn_ota capp capn vbp vbp_rep chop rst en vdut 0
+ repsw

* Estimated ota loads
* The input pair gate is taken as about 200 fF per side.
xcop outp_ota 0 cparasitic c={cota}
xcon outn_ota 0 cparasitic c={cota}
xcip inp_ota 0 cparasitic c=200f
xcin inn_ota 0 cparasitic c=200f

* Crep, floating halves with plates swapped and a grounded part per side
xcf1 capp capn cap_cmim w=38.73u l=38.73u
xcf2 capn capp cap_cmim w=38.73u l=38.73u
xcgp capp 0 cap_cmim w=18.26u l=18.26u
xcgn capn 0 cap_cmim w=18.26u l=18.26u

.ends replica_front
