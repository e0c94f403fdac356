* Constant-gm bias with trim DAC

.subckt bias vbp en c0 c1 c2 c3 c4 vdd vss

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* beta multiplier
* IC 0.3 at Iref, close to the ota pair, so gm R of the pair stays within 1.2% over the corners
xmp1 pgate pgate vdd vdd sg13_lv_pmos w=12.8u l=2u ng=2
* K = 4 units of xmp1 in their own well, body on the source to keep n out of I R
xmp2 ncas pgate rsrc rsrc sg13_lv_pmos w=51.2u l=2u ng=8
* Iref = 0.44 uA and Inom = 0.88 uA at typ, 10% above the devices' design current. Typ then lands
* at code 11, fast_hot at 2 and ff with wcs passives at 29, two codes from either end.
* Drawn as four straight segments. Each is 56.8 um rather than 57 um, so that their six extra
* heads leave the current of one 228 um line unchanged.
xres1 vdd rseg1 vss rppd w=0.5u l=56.8u
xres2 rseg1 rseg2 vss rppd w=0.5u l=56.8u
xres3 rseg2 rseg3 vss rppd w=0.5u l=56.8u
xres4 rseg3 rsrc vss rppd w=0.5u l=56.8u
* the loop doubles their mismatch into Iref, so 100 um2 each for 3% sigma
xmn1 m1src ngate vss vss sg13_lv_nmos w=6.4u l=16u ng=4
xmn2 ngate ngate vss vss sg13_lv_nmos w=6.4u l=16u ng=4
* cascodes hold both at one drain voltage, as weak-inversion DIBL moves a unit 19% from 0.2 to 0.7 V
xmc1 mirror ncas m1src vss sg13_lv_nmos w=1.6u l=1u
xmc2 ncas ncas ngate vss sg13_lv_nmos w=1.6u l=1u
* blocks the 20 nA leakage of xmn1 in sleep at fast_hot
xmblk pgate enb mirror vdd sg13_lv_pmos w=1u l=0.13u

* copy of Iref into the DAC diodes, off the loop so the DAC gate area does not slow it
xmp3 dcas pgate vdd vdd sg13_lv_pmos w=12.8u l=2u ng=2
* 31 units, equal to the fixed leg, so Inom = 2 Iref
xdd dgate dgate vss vss sg13_lv_nmos w=12.4u l=8u ng=31
xdc dcas dcas dgate vss sg13_lv_nmos w=12.4u l=2u ng=31

* trim DAC
* unit 0.4u/8u at Inom/62 (13 nA, IC 0.3), 3.2 um2 for a DNL sigma near 0.25 LSB at the MSB
xdfix fixsrc dgate vss vss sg13_lv_nmos w=12.4u l=8u ng=31
xcfix dac dcas fixsrc vss sg13_lv_nmos w=12.4u l=2u ng=31
xdb0 src0 dgate vss vss sg13_lv_nmos w=0.8u l=8u ng=2
xdb1 src1 dgate vss vss sg13_lv_nmos w=1.6u l=8u ng=4
xdb2 src2 dgate vss vss sg13_lv_nmos w=3.2u l=8u ng=8
xdb3 src3 dgate vss vss sg13_lv_nmos w=6.4u l=8u ng=16
xdb4 src4 dgate vss vss sg13_lv_nmos w=12.8u l=8u ng=32
xcb0 leg0 dcas src0 vss sg13_lv_nmos w=0.8u l=2u ng=2
xcb1 leg1 dcas src1 vss sg13_lv_nmos w=1.6u l=2u ng=4
xcb2 leg2 dcas src2 vss sg13_lv_nmos w=3.2u l=2u ng=8
xcb3 leg3 dcas src3 vss sg13_lv_nmos w=6.4u l=2u ng=16
xcb4 leg4 dcas src4 vss sg13_lv_nmos w=12.8u l=2u ng=32
* drain-side switches leave the mirror ratio alone
xsw0 dac c0 leg0 vss sg13_lv_nmos w=0.5u l=0.13u
xsw1 dac c1 leg1 vss sg13_lv_nmos w=0.5u l=0.13u
xsw2 dac c2 leg2 vss sg13_lv_nmos w=0.5u l=0.13u
xsw3 dac c3 leg3 vss sg13_lv_nmos w=0.5u l=0.13u
xsw4 dac c4 leg4 vss sg13_lv_nmos w=0.5u l=0.13u
* joins the DAC to vbp once the loop runs, and cuts its leakage in sleep
xswen vbp kick dac vss sg13_lv_nmos w=1u l=0.13u

* output diode
* Two 3 um fingers, the width of the otas' tail halves, because the narrow-width shift of the
* threshold moved a 3 um tail 1.9% in fc against a 6 um diode.
xdiode vbp vbp vdd vdd sg13_lv_pmos w=6u l=10u ng=2

* slew boost
* A 2/5 copy of the diode against Iref/8 turns the boost off at about 0.15 uA in the diode, well
* under the 0.40 uA of code 0, so vbp is pulled down from vdd only until the diode takes over.
xsns sense vbp vdd vdd sg13_lv_pmos w=2.4u l=10u
xsnk sense ngate vss vss sg13_lv_nmos w=0.8u l=16u
xbinp boost sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbinn boost sense vss vss sg13_lv_nmos w=0.3u l=0.13u
* about 10 uA at typ, which moves the 7 pF of five otas by 0.5 V in 0.35 us
xbst vbp boost vss vss sg13_lv_nmos w=0.15u l=2u

* sleep clamps
xclpg pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclng ngate enb vss vss sg13_lv_nmos w=0.3u l=1u
xclnc ncas enb vss vss sg13_lv_nmos w=0.3u l=1u
xcldg dgate enb vss vss sg13_lv_nmos w=0.3u l=1u
xcldc dcas enb vss vss sg13_lv_nmos w=0.3u l=1u
* vbp also stays at vdd until the loop runs, so it settles from above with the boost
xclvb vbp kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclsn sense en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* Asleep, kicksrc only sees the tail of xkick's subthreshold current and moves tens of mV per pA
* at slow_cold, so it is held at vdd. The long channel keeps its leakage into xkgate low awake.
xclks kicksrc en vdd vdd sg13_lv_pmos w=0.15u l=0.3u

* start-up latch
* A high startq means not started. It is preset in sleep, and at power-on xcq lifts it with vdd.
xcq startq vdd cap_cmim w=6u l=6u
xpre startq en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 0.3 uA keeper against leakage, beaten at least 3 times over by xdet once the loop runs
xkeep startq kick vdd vdd sg13_lv_pmos w=0.15u l=20u
xdet startq ncas vss vss sg13_lv_nmos w=0.8u l=8u
xinkp kick startq vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xinkn kick startq vss vss sg13_lv_nmos w=0.3u l=0.5u
* holds kick low at power-on, the not-started state
xcks kick vss cap_cmim w=3u l=3u
* kick pulls pgate down until the loop runs, gently to limit the DAC overshoot
xkick pgate startq kicksrc vss sg13_lv_nmos w=0.15u l=2u
xkgate kicksrc en vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bias
