* Narif calibration logic in co-simulation
.param held=0 gates=0 gates_done=1 reset_start=0 reset_end=2.2u clock_start=1u
.param held_code0=0 held_code1=0 held_code2=0 held_code3=0 held_code4=0
.param held_cal_en=0 held_cal_done=1 held_rep_rst=0 held_chop=0 held_strobe=0 held_cmp=1

.include build/logic/narif_cal_gates.spice

* bench clock and power-on reset
Vclk clk 0 pulse(0 {vdd} {clock_start} 5n 5n 495n 1u)
Vrst rst_n 0 pwl(0 {reset_start * vdd} {reset_end} {reset_start * vdd} {reset_end + 5n} {vdd})

* Once the code is held, every output stays at its last level and bias_en follows wake. Icarus can
* run only once in a process, so the held state replaces the co-simulation instead of restarting it.
* The held state can also be the synthesised logic in kit cells, its flops set by .ic.
.if (held == 0)
Ain [clk rst_n wake cmp] [clk_d rst_n_d wake_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
Acal [clk_d rst_n_d wake_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d cal_en_d cal_done_d bias_en_d rep_rst_d chop_d strobe_d]
+ narif_cal
* d_cosim gives each output change of the logic to the analog side after delay. Where a change
* comes more than delay before the analog step that it falls in, d_cosim cuts that step short, and
* when ngspice then rejects the shorter step, Icarus has already run past the time that ngspice goes
* back to ("time reversal in Icarus Shim VPI"). 10 ns covers the steps across the bench clock's 5 ns
* edges, and is 1% of the clock period: every output of the logic moves by the same 10 ns.
.model narif_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/narif_cal.vvp"] delay=10n
Aout_code0 [code0_d] [code0] logic_out
Aout_code1 [code1_d] [code1] logic_out
Aout_code2 [code2_d] [code2] logic_out
Aout_code3 [code3_d] [code3] logic_out
Aout_code4 [code4_d] [code4] logic_out
Aout_cal_en [cal_en_d] [cal_en] logic_out
Aout_cal_done [cal_done_d] [cal_done] logic_out
Aout_bias_en [bias_en_d] [bias_en] logic_out
Aout_rep_rst [rep_rst_d] [rep_rst] logic_out
Aout_chop [chop_d] [chop] logic_out
Aout_strobe [strobe_d] [strobe] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
.elseif (gates == 1)
Xlogic clk rst_n wake cmp code0 code1 code2 code3 code4 cal_en cal_done bias_en rep_rst chop strobe
+ vdd 0 narif_cal_gates
.if (gates_done == 1)
.include build/logic/narif_cal_done.ic
.endif
.else
Vheld_code0 code0 0 {held_code0 * vdd}
Vheld_code1 code1 0 {held_code1 * vdd}
Vheld_code2 code2 0 {held_code2 * vdd}
Vheld_code3 code3 0 {held_code3 * vdd}
Vheld_code4 code4 0 {held_code4 * vdd}
Vheld_cal_en cal_en 0 {held_cal_en * vdd}
Vheld_cal_done cal_done 0 {held_cal_done * vdd}
Vheld_bias_en bias_en wake 0
Vheld_rep_rst rep_rst 0 {held_rep_rst * vdd}
Vheld_chop chop 0 {held_chop * vdd}
Vheld_strobe strobe 0 {held_strobe * vdd}
.endif

* The top sets the comparator's decision high once cal_en falls, and the held states start its
* SR latch there (held_cmp is the level that cal records). A supply ramp starts the latch
* unpowered instead.
.if (held == 1 && supply_start == 1)
.ic v(xnarif.decision)={held_cmp * vdd} v(xnarif.xcmp.qb)={(1 - held_cmp) * vdd}
.endif

* start the filter's nodes from the common-mode level in every held state
* In two mismatch samples at typ, the held operating point with fsel high failed dynamic and true
* gmin stepping, source stepping and the transient operating point, at codes 11 and 9, each with one
* of ngspice's two linear solvers, although a solution exists. Started from vcm, both solvers reach
* the same point in both samples (design note "Held operating point with fsel high").
.if (held == 1 && supply_start == 1)
.nodeset v(vcm)=0.4 v(outp)=0.4 v(outn)=0.4 v(xnarif.n1p)=0.4 v(xnarif.n1n)=0.4
.endif

* start the idle replica switches and comparator from their logic levels
* Without them the operating point at slow_cold follows the path of gmin stepping, which under
* mismatch can leave these gates at levels that no device drives and then fails. The levels are
* those of the replica off, with rep_rst, chop and strobe low. They hold in every held state after
* the search, and at the first time point of a co-simulation, where the logic's outputs are still low.
.if (supply_start == 1 && held_cal_en == 0)
.nodeset v(xnarif.decision)={held_cmp * vdd} v(xnarif.xcmp.qb)={(1 - held_cmp) * vdd}
.nodeset v(xnarif.cal_en_g)=0 v(xnarif.rst_g)=0 v(xnarif.chop_g)=0 v(xnarif.strobe_g)=0
+ v(xnarif.xrep.xsw.enb)={vdd} v(xnarif.xrep.xsw.eni)=0 v(xnarif.xrep.xsw.rstb)={vdd}
+ v(xnarif.xrep.xsw.rsti)=0 v(xnarif.xrep.xsw.chopb)={vdd}
+ v(xnarif.xrep.xsw.x0)={vdd} v(xnarif.xrep.xsw.x0_m)={vdd} v(xnarif.xrep.xsw.x0b)=0
+ v(xnarif.xrep.xsw.s0)={vdd} v(xnarif.xrep.xsw.x1)=0 v(xnarif.xrep.xsw.x1_m)=0
+ v(xnarif.xrep.xsw.x1b)={vdd} v(xnarif.xrep.xsw.s1)=0
+ v(xnarif.xrep.xsw.ap)=0 v(xnarif.xrep.xsw.ap_m)=0 v(xnarif.xrep.xsw.a)={vdd}
+ v(xnarif.xrep.xsw.bp)={vdd} v(xnarif.xrep.xsw.bp_m)=0 v(xnarif.xrep.xsw.b)=0
+ v(xnarif.xrep.xsw.cp)={vdd} v(xnarif.xrep.xsw.cp_m)={vdd} v(xnarif.xrep.xsw.c)=0
+ v(xnarif.xrep.xsw.dp)=0 v(xnarif.xrep.xsw.dp_m)=0 v(xnarif.xrep.xsw.d)={vdd}
+ v(xnarif.xcmp.clkb)={vdd} v(xnarif.xcmp.tail)=0 v(xnarif.xcmp.pp)=0 v(xnarif.xcmp.pn)=0
+ v(xnarif.xcmp.xp)=0 v(xnarif.xcmp.xn)=0 v(xnarif.xcmp.sb)={vdd} v(xnarif.xcmp.rb)={vdd}
+ v(xnarif.xcmp.q_m)={held_cmp * vdd} v(xnarif.xcmp.qb_m)={(1 - held_cmp) * vdd}
.endif
