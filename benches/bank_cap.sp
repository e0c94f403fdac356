Narif bank capacitance against node 1

* Switches on, each node driven 0.5 V against the other at 25 kHz. The current into the plus node
* is then j w Cside / 2, through the switch for the bank. Node 1's MIMs, as the level netlist
* has them, are driven the same way, so that the ratio holds at every MIM corner.
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vhold hold 0 0
Vvcm vcm 0 0.4
Vnp np 0 dc 0.4 ac 0.5
Vnn nn 0 dc 0.4 ac 0.5 180
Xbank np nn vcm on hold 0 bank

* node 1
Vrp rp 0 dc 0.4 ac 0.5
Vrn rn 0 dc 0.4 ac 0.5 180
XC1a rp rn cap_cmim w=32.4u l=32.4u
XC1b rn rp cap_cmim w=32.4u l=32.4u
XC1p rp 0 cap_cmim w=44.65u l=44.65u
XC1n rn 0 cap_cmim w=44.65u l=44.65u

.control
set num_threads=1
ac lin 1 25k 25k
let w = 2 * pi * 25e3
let bank = 2 * abs(imag(i(vnp))) / w
let node1 = 2 * abs(imag(i(vrp))) / w
let bank_pf = bank * 1e12
let ratio = bank / node1
print bank_pf
print ratio
.endc
.end
