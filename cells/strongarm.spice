* StrongARM comparator

.subckt strongarm inp inn clk out vdd vss

* Clock inverter
xclkb_n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xclkb_p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.3u

* Tail switch
* Weak on purpose. About 7 uA lets the tail rise from vss over some 10 ns, which keeps the input
* pair in moderate inversion while it integrates and spreads the channel charge that it draws from
* Crep.
xtail tail clkb vdd vdd sg13_lv_pmos w=1u l=2u

* Input pair
* 40 um2 each for offset, with a width over length of 10 for gm/Id near 17 at 3.5 uA.
xin_p pp inp tail vdd sg13_lv_pmos w=20u l=2u ng=4
xin_n pn inn tail vdd sg13_lv_pmos w=20u l=2u ng=4

* Latch
* The NMOS pair engages last and sets most of the latch offset, hence its 4 um2.
xlat_pp xn xp pp vdd sg13_lv_pmos w=3u l=0.5u
xlat_pn xp xn pn vdd sg13_lv_pmos w=3u l=0.5u
xlat_np xn xp vss vss sg13_lv_nmos w=4u l=1u
xlat_nn xp xn vss vss sg13_lv_nmos w=4u l=1u

* Reset switches
* Every internal node goes to vss while clk is low, because a node that only off devices touch
* has no operating point at slow_cold once the comparator is idle. The strobe pulls pp and pn down
* to about -0.4 V, where their resets conduct again in weak inversion. They are long so that this
* current stays small and matched, since minimum devices raised the offset sigma from 0.72 to
* 1.1 mV at fast_hot. xeq_pp shorts pp to pn until the strobe, so the two releases leave them
* equal.
xrst_xp xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_xn xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrst_pp pp clkb vss vss sg13_lv_nmos w=0.15u l=4u
xrst_pn pn clkb vss vss sg13_lv_nmos w=0.15u l=4u
xeq_pp pp clkb pn vss sg13_lv_nmos w=0.3u l=0.13u
xrst_tail tail clkb vss vss sg13_lv_nmos w=0.15u l=0.13u

* Latch node buffers
* Both inverters sit high while clk is low whatever out holds, so xp and xn see equal loads and
* the stored decision cannot pull the next one.
xsb_n sb xp vss vss sg13_lv_nmos w=0.15u l=0.13u
xsb_p sb xp vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xrb_n rb xn vss vss sg13_lv_nmos w=0.15u l=0.13u
xrb_p rb xn vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* SR latch
* sb falls when inp is above inn and sets out. A small PMOS holds each NAND's stack node at vdd
* while its lower NMOS is off, where the upper one could only pass vdd less a threshold.
xq_na out sb q_m vss sg13_lv_nmos w=0.3u l=0.13u
xq_nb q_m qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xq_pa out sb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xq_pb out qb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xq_pm q_m qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xqb_na qb rb qb_m vss sg13_lv_nmos w=0.3u l=0.13u
xqb_nb qb_m out vss vss sg13_lv_nmos w=0.3u l=0.13u
xqb_pa qb rb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xqb_pb qb out vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xqb_pm qb_m out vdd vdd sg13_lv_pmos w=0.15u l=0.3u

.ends strongarm
