* Narif filter top
.subckt narif inp inn outp outn vcm cal_in cal_th
+ code0 code1 code2 code3 code4 bias_en cal_en rep_rst chop strobe cmp fsel vdd vss

* filter and replica on one bias line
Xbq inp inn outp outn n1p n1n vcm vbp cm1 cm1 cm2 cm2 bias_en_g bon bhold vdd vss biquad
Xrep cal_in cal_th vcm capp capn vbp chop_g rst_g cal_en_g cmr cmr vdd vss replica
Xbias vbp bias_en_g code0_g code1_g code2_g code3_g code4_g vdd vss bias
Xcmp capp capn strobe_g decision vdd vss strongarm

* C1, C2 and Crep in one common-centroid array
Xcaps n1p n1n outp outn capp capn vss caps

* set the comparator's latch while the replica is off
* Once the strobe stops, both states of the SR latch are operating points, and under mismatch at
* slow_cold the solver fails on the held and asleep chip. This PMOS sets the decision high whenever
* cal_en is low, against the NAND's two series NMOS, and is off for the whole search.
xdecset decision cal_en_g vdd vdd sg13_lv_pmos w=1u l=0.13u

* drive the switch gates from the logic
Xbc0 code0_g code0 vdd vss sg13g2_buf_1
Xbc1 code1_g code1 vdd vss sg13g2_buf_1
Xbc2 code2_g code2 vdd vss sg13g2_buf_1
Xbc3 code3_g code3 vdd vss sg13g2_buf_1
Xbc4 code4_g code4 vdd vss sg13g2_buf_1
Xbbe bias_en_g bias_en vdd vss sg13g2_buf_1
Xbce cal_en_g cal_en vdd vss sg13g2_buf_1
Xbrr rst_g rep_rst vdd vss sg13g2_buf_1
Xbch chop_g chop vdd vss sg13g2_buf_1
Xbst strobe_g strobe vdd vss sg13g2_buf_1
Xbfs fsel_g fsel vdd vss sg13g2_buf_1

* bank switches follow fsel awake, and close asleep
* Asleep the otas pull both nodes to vss, so the banks go in and their hold switches open. An open
* bank switch would otherwise stand off 0.4 V from the held plate, and leak from vcm at fast_hot.
Xfsi fselb fsel_g vdd vss sg13g2_inv_1
Xbon bon bias_en_g fselb vdd vss sg13g2_nand2_1
Xbho bhold bon vdd vss sg13g2_inv_1

* return the decision to the logic
Xbcm cmp decision vdd vss sg13g2_buf_1

* wire loads of the long runs
XWvbp vbp vss cparasitic c=150f
XWcm1 cm1 vss cparasitic c=20f
XWcm2 cm2 vss cparasitic c=10f
XWbon bon vss cparasitic c=20f
XWbho bhold vss cparasitic c=20f
.ends narif
