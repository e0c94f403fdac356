Narif transconductor DC gain

* trim code and its bits
.param code=13
.param bit0={code - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16)}

* supply, code levels and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vc0 c0 0 {vdd * bit0}
Vc1 c1 0 {vdd * bit1}
Vc2 c2 0 {vdd * bit2}
Vc3 c3 0 {vdd * bit3}
Vc4 c4 0 {vdd * bit4}
Xbias vbp en c0 c1 c2 c3 c4 vdd 0 bias

* vcm through 10 kOhm
Vvcm vcm_ref 0 0.4
Rvcm vcm_ref vcm 10k

* differential source, 1 kOhm per side
Vsig sig 0 dc 0 ac 1
Esp sp vcm_ref sig 0 0.5
Esn sn vcm_ref sig 0 -0.5
Rsp sp sp_r 1k
Rsn sn sn_r 1k

* Open loop. The inductors from each output to the opposite input close the loop at DC only, and
* the coupling capacitors let the source drive the inputs above a few nHz.
Csp sp_r inp 1
Csn sn_r inn 1
Lfbp outp inn 1e15
Lfbn outn inp 1e15
Xdut inp inn outp outn vcm cm cm vbp nb nb pb pb vdd 0 ota

* node 2 as in the biquad, with the ADC driver
XC2a outp outn cap_cmim w=55.45u l=55.45u
XC2b outn outp cap_cmim w=55.45u l=55.45u
XC2p outp 0 cap_cmim w=25.75u l=25.75u
XC2n outn 0 cap_cmim w=25.75u l=25.75u
XW2p outp 0 cparasitic c=30f
XW2n outn 0 cparasitic c=30f
Cadp outp 0 0.25p
Cadn outn 0 0.25p

* next stage, the feedback transconductor, its outputs held at DC on node 1's capacitance
Xnext outn outp nextp nextn vcm cm_next cm_next vbp nb_next nb_next pb_next pb_next vdd 0 ota
Lnextp nextp vcm_ref 1e15
Lnextn nextn vcm_ref 1e15
Cnextp nextp 0 10p
Cnextn nextn 0 10p

* short-circuit transconductance on a second copy, outputs held at vcm
Rsp2 sp inp2 1k
Rsn2 sn inn2 1k
Xdut2 inp2 inn2 outp2 outn2 vcm cm2 cm2 vbp nb2 nb2 pb2 pb2 vdd 0 ota
Voutp2 outp2 vcm_ref dc 0
Voutn2 outn2 vcm_ref dc 0

.control
set num_threads=1
save inp inn outp outn inp2 inn2 voutp2#branch

* the output pole sits near 10 Hz, so start at 1 mHz
foreach k 00 13 31
  alterparam code = $k
  reset
  ac dec 10 1m 100meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gm = i(voutp2) / (v(inp2) - v(inn2))
  wrdata ota_gain_c{$k}.txt h gm
end
.endc
.end
