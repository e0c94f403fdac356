Narif capacitor array per-side ratio

* Each copy of the array has one node pair driven differentially, 0.5 V on each side, and the other
* pairs at AC ground. The current into the plus side is then j w (2 Cfloat + Cgrounded) / 2.
Vc1p c1_n1p 0 dc 0.6 ac 0.5
Vc1n c1_n1n 0 dc 0.6 ac 0.5 180
Xc1 c1_n1p c1_n1n mid mid mid mid 0 caps

Vc2p c2_outp 0 dc 0.6 ac 0.5
Vc2n c2_outn 0 dc 0.6 ac 0.5 180
Xc2 mid mid c2_outp c2_outn mid mid 0 caps

Vcrp cr_capp 0 dc 0.6 ac 0.5
Vcrn cr_capn 0 dc 0.6 ac 0.5 180
Xcr mid mid mid mid cr_capp cr_capn 0 caps

Vmid mid 0 0.6

.control
set num_threads=1
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let c1 = 2 * abs(imag(i(vc1p))) / w
let c2 = 2 * abs(imag(i(vc2p))) / w
let crep = 2 * abs(imag(i(vcrp))) / w
let c1_c2 = c1 / c2
let crep_aim = crep / sqrt(c1 * c2)
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
let crep_pf = crep * 1e12
print c1_c2
print crep_aim
print c1_pf
print c2_pf
print crep_pf
.endc
.end
