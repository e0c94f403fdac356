* Boosted folded-cascode transconductor

.subckt ota inp inn outp outn vcm cmo cmc vbp nbo ncg pbo pcg en vdd vss

* Bias branches
* I/4 from vbp, small to keep the load on vbp low. The narrow device runs 11% high, which moves
* the fixed sinks and the top sources together and so leaves their balance alone.
xmb1 vbn vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
* sink unit, one 3u finger as in every sink, so the ratio holds against width effects
xmbn vbn vbn vss vss sg13_lv_nmos w=3u l=10u
xmb2 copy_gate vbp vdd vdd sg13_lv_pmos w=1.5u l=10u
* mirror reference for the NMOS copies below, a strong-inversion bottom under a weak-inversion top
xcopy_top copy_gate copy_gate copy_mid vss sg13_lv_nmos w=4u l=1u
xcopy_bot copy_mid copy_gate vss vss sg13_lv_nmos w=0.5u l=20u
* copies of that self-cascode sink I/4 each. Their gate sits 0.4 V up, so they leak little asleep.
xmb3_top vbtop copy_gate mb3 vss sg13_lv_nmos w=4u l=1u
xmb3_bot mb3 copy_gate vss vss sg13_lv_nmos w=0.5u l=20u
* top-source unit, one 6u finger
xmbp vbtop vbtop vdd vdd sg13_lv_pmos w=6u l=5u
xmb4_top vrefp_gate copy_gate mb4 vss sg13_lv_nmos w=4u l=1u
xmb4_bot mb4 copy_gate vss vss sg13_lv_nmos w=0.5u l=20u

* vrefn self-cascode on its own I/4
* The bottom sits in moderate inversion and the wide top deep in weak inversion, so vrefn rises only
* about 50 mV from code 0 to 31 at fast_hot. The 27.5u bottom leaves the sinks 50 mV beyond their
* saturation voltage at code 2, where fast_hot lands, and the NMOS cascodes about 25 mV at code 30,
* where ff with wcs passives lands.
* Fed from a top-source unit on vbtop. A third I/4 feed on vbp stopped the operating point of the
* asleep chip at slow_cold.
xmb5 vrefn_gate vbtop vdd vdd sg13_lv_pmos w=6u l=5u
xrefn_top vrefn_gate vrefn_gate vrefn vss sg13_lv_nmos w=120u l=1u ng=12
xrefn_bot vrefn vrefn_gate vss vss sg13_lv_nmos w=3u l=27.5u

* PMOS self-cascode puts vrefp 0.2 V below vdd
xrefp_top vrefp_gate vrefp_gate vrefp vdd sg13_lv_pmos w=8u l=1u
xrefp_bot vrefp vrefp_gate vdd vdd sg13_lv_pmos w=1u l=10u

* Input pair with split tails
* 0.8 of the 6u/10u bias diode by length, 75 um2 for matching. The lower current lets the pair
* sit in weak inversion, where gm and so x follow the code: the trim then spans 0.72 to 1.23.
* Each tail is drawn as two 3 um halves, one on each side of the pair, like the diode's fingers.
xtailp tailp vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
xtailn tailn vbp vdd vdd sg13_lv_pmos w=6u l=12.5u
* 44u/2u gives gm = 17.0 uS at gm/Id = 29 on 0.59 uA. Body on the own source.
xinp foldn inp tailp tailp sg13_lv_pmos w=44u l=2u ng=8
xinn foldp inn tailn tailn sg13_lv_pmos w=44u l=2u ng=8
* 108 kOhm, so x = gm R/2 = 0.92 at code 13
xrdeg tailp tailn vss rppd w=0.5u l=213u

* Sinks
* I on four sink units. With the controlled part they carry 1.55 I at 2 Id/gm = 0.11 V (code 31).
xsinkp foldp vbn vss vss sg13_lv_nmos w=12u l=10u ng=4
xsinkn foldn vbn vss vss sg13_lv_nmos w=12u l=10u ng=4
* 0.5 I under common-mode control on two fingers of the CMFB diode, at half the sink length for
* less gate load on cmc
xsinkcmp foldp cmc vss vss sg13_lv_nmos w=6u l=5u ng=2
xsinkcmn foldn cmc vss vss sg13_lv_nmos w=6u l=5u ng=2

* Cascodes
* weak inversion, so 0.2 V across is enough
xcasnp outp ncg foldp vss sg13_lv_nmos w=8u l=1u
xcasnn outn ncg_n foldn vss sg13_lv_nmos w=8u l=1u
xcaspp outp pcg topp vdd sg13_lv_pmos w=16u l=1u
xcaspn outn pcg_n topn vdd sg13_lv_pmos w=16u l=1u

* Top sources
* 18u/5u carries 0.75 I at 2 Id/gm = 0.11 V (code 31). The cascodes keep a third of I at the
* largest signal current (50 mV at fast_hot). More would only add the largest noise term. Two
* fingers, so that one sits on each side of the input pair.
xtopp topp vbtop vdd vdd sg13_lv_pmos w=18u l=5u ng=2
xtopn topn vbtop vdd vdd sg13_lv_pmos w=18u l=5u ng=2

* NMOS cascode boosters
* PMOS input, so it works with its inputs 0.2 V above vss. Tail about I/8 from half a top-source
* unit, off vbp to keep its load low
xnbtailp nbtailp vbtop vdd vdd sg13_lv_pmos w=3u l=5u
xnbrefp nbmirp vrefn nbtailp vdd sg13_lv_pmos w=2u l=2u
xnbinp nbo foldp nbtailp vdd sg13_lv_pmos w=2u l=2u
* L = 4u for about 30 dB of gain
xnbdiodep nbmirp nbmirp vss vss sg13_lv_nmos w=1u l=4u
xnboutp nbo nbmirp vss vss sg13_lv_nmos w=1u l=4u
* 100 fF sets the loop crossover near 1.5 MHz, below the fold node and mirror poles
xnbcompp nbo vss cap_cmim w=8u l=8u
xnbtailn nbtailn vbtop vdd vdd sg13_lv_pmos w=3u l=5u
xnbrefn nbmirn vrefn nbtailn vdd sg13_lv_pmos w=2u l=2u
xnbinn ncg_n foldn nbtailn vdd sg13_lv_pmos w=2u l=2u
xnbdioden nbmirn nbmirn vss vss sg13_lv_nmos w=1u l=4u
xnboutn ncg_n nbmirn vss vss sg13_lv_nmos w=1u l=4u
xnbcompn ncg_n vss cap_cmim w=8u l=8u

* PMOS cascode boosters
* NMOS input near vdd. A plain mirror load would leave its output no room above the input
* sources, so the output is folded through a second mirror.
* tail about I/8, a copy of the reference self-cascode
xpbtailp_top pbtailp copy_gate pbtailmp vss sg13_lv_nmos w=4u l=1u
xpbtailp_bot pbtailmp copy_gate vss vss sg13_lv_nmos w=0.5u l=40u
* narrow input in moderate inversion, so its drain keeps 0.2 V
xpbinp pbloadp topp pbtailp vss sg13_lv_nmos w=0.5u l=4u
xpbrefp pbloadrp vrefp pbtailp vss sg13_lv_nmos w=0.5u l=4u
* wide, short loads in weak inversion sit only 0.3 V below vdd
xpbloadp pbloadp pbloadp vdd vdd sg13_lv_pmos w=4u l=1u
xpbloadrp pbloadrp pbloadrp vdd vdd sg13_lv_pmos w=4u l=1u
xpbmirp pbfoldp pbloadp vdd vdd sg13_lv_pmos w=4u l=1u
xpboutp pbo pbloadrp vdd vdd sg13_lv_pmos w=4u l=1u
xpbfolddp pbfoldp pbfoldp vss vss sg13_lv_nmos w=1u l=4u
xpbfoldop pbo pbfoldp vss vss sg13_lv_nmos w=1u l=4u
xpbcompp pbo vss cap_cmim w=8u l=8u
xpbtailn_top pbtailn copy_gate pbtailmn vss sg13_lv_nmos w=4u l=1u
xpbtailn_bot pbtailmn copy_gate vss vss sg13_lv_nmos w=0.5u l=40u
xpbinn pbloadn topn pbtailn vss sg13_lv_nmos w=0.5u l=4u
xpbrefn pbloadrn vrefp pbtailn vss sg13_lv_nmos w=0.5u l=4u
xpbloadn pbloadn pbloadn vdd vdd sg13_lv_pmos w=4u l=1u
xpbloadrn pbloadrn pbloadrn vdd vdd sg13_lv_pmos w=4u l=1u
xpbmirn pbfoldn pbloadn vdd vdd sg13_lv_pmos w=4u l=1u
xpboutn pcg_n pbloadrn vdd vdd sg13_lv_pmos w=4u l=1u
xpbfolddn pbfoldn pbfoldn vss vss sg13_lv_nmos w=1u l=4u
xpbfoldon pcg_n pbfoldn vss vss sg13_lv_nmos w=1u l=4u
xpbcompn pcg_n vss cap_cmim w=8u l=8u

* Common-mode feedback
* two pairs of I/4, each on one top-source unit, compare outp and outn with vcm. The vcm sides
* feed the diode.
xcmtaila cmtaila vbtop vdd vdd sg13_lv_pmos w=6u l=5u
xcmsensea vss outp cmtaila cmtaila sg13_lv_pmos w=4u l=2u
xcmrefa cmo vcm cmtaila cmtaila sg13_lv_pmos w=4u l=2u
xcmtailb cmtailb vbtop vdd vdd sg13_lv_pmos w=6u l=5u
xcmsenseb vss outn cmtailb cmtailb sg13_lv_pmos w=4u l=2u
xcmrefb cmo vcm cmtailb cmtailb sg13_lv_pmos w=4u l=2u
* half of each controlled sink, so the loop gain stays low enough for its second pole
xcmdiode cmo cmo vss vss sg13_lv_nmos w=3u l=5u

* Sleep lines
* en is a logic level from the kit's buffer that also enables the bias, so the pins close as vbp
* goes to vdd and open as the bias loop starts.
xasleep_n asleep en vss vss sg13_lv_nmos w=0.15u l=0.13u
xasleep_p asleep en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xawake_n awake asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
* l=0.3u leaks three times less than the minimum while asleep is high
xawake_p awake asleep vdd vdd sg13_lv_pmos w=0.15u l=0.3u

* Sleep pins to vss
* Minimum size, since they only hold leakage. With vbp at vdd, a node between off devices is set by
* femtoamps at slow_cold and stops the operating point of the whole chip, so each is held at a rail.
xpin_vbn vbn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_copy_gate copy_gate asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_copy_mid copy_mid asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_vrefn_gate vrefn_gate asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_vrefn vrefn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_cmo cmo asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_nbo nbo asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_ncg_n ncg_n asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_tailp tailp asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_tailn tailn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_foldp foldp asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_foldn foldn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_cmtaila cmtaila asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_cmtailb cmtailb asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_nbtailp nbtailp asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_nbtailn nbtailn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_nbmirp nbmirp asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_nbmirn nbmirn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_pbfoldp pbfoldp asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xpin_pbfoldn pbfoldn asleep vss vss sg13_lv_nmos w=0.15u l=0.13u
* The output pins return to awake instead of vss. Awake, their gate then sits 0.4 V below their
* source, and their leakage no longer lowers the gain (0.26 dB at fast_hot with a pin to vss).
xpin_outp outp asleep awake vss sg13_lv_nmos w=0.15u l=0.13u
xpin_outn outn asleep awake vss sg13_lv_nmos w=0.15u l=0.13u

* Sleep pins to vdd
* l=0.3u leaks three times less into the nodes they hold while the cell runs. vbtop and mb3 are
* pinned too, although vbtop then takes about 0.4 us longer to reach its level through I/4 at wake.
* Left on the vbtop diode, they carry only leakage, a few tens of pS at slow_cold, and the held and
* asleep operating points of the whole circuit then fail at some codes.
xpin_vrefp_gate vrefp_gate awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_vrefp vrefp awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_mb4 mb4 awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_vbtop vbtop awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_mb3 mb3 awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbo pbo awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pcg_n pcg_n awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_topp topp awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_topn topn awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbtailp pbtailp awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbtailn pbtailn awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbtailmp pbtailmp awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbtailmn pbtailmn awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbloadp pbloadp awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbloadn pbloadn awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbloadrp pbloadrp awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xpin_pbloadrn pbloadrn awake vdd vdd sg13_lv_pmos w=0.15u l=0.3u

.ends ota
