Narif transconductor DC gain

* trim code and its bits
* The sweep runs codes 0, 11 (where typ lands) and 31. The saturation margins are taken at code,
* which a run can set (signoff sim --at code=N) and which defaults to 31, where the headroom is least.
.param code=31
.csparam margin_code={code}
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
Xdut inp inn outp outn vcm cm cm vbp nb nb pb pb en vdd 0 ota

* node 2 as in the biquad, with the ADC driver
XC2a outp outn cap_cmim w=55.9u l=55.9u
XC2b outn outp cap_cmim w=55.9u l=55.9u
XC2p outp 0 cap_cmim w=25.75u l=25.75u
XC2n outn 0 cap_cmim w=25.75u l=25.75u
XW2p outp 0 cparasitic c=30f
XW2n outn 0 cparasitic c=30f
Cadp outp 0 0.25p
Cadn outn 0 0.25p

* next stage, the feedback transconductor, its outputs held at DC on node 1's capacitance
Xnext outn outp nextp nextn vcm cm_next cm_next vbp nb_next nb_next pb_next pb_next en vdd 0 ota
Lnextp nextp vcm_ref 1e15
Lnextn nextn vcm_ref 1e15
Cnextp nextp 0 10p
Cnextn nextn 0 10p

* short-circuit transconductance on a second copy, outputs held at vcm
Rsp2 sp inp2 1k
Rsn2 sn inn2 1k
Xdut2 inp2 inn2 outp2 outn2 vcm cm2 cm2 vbp nb2 nb2 pb2 pb2 en vdd 0 ota
Voutp2 outp2 vcm_ref dc 0
Voutn2 outn2 vcm_ref dc 0

* Saturation margins
* Each replica is one device of the cell at the cell's size, with its terminals copied from that
* device in Xdut, so its vdss is the device's own. Node names are the schematic's.
Ereplica_casnp_d replica_casnp_d 0 outp 0 1
Ereplica_casnp_g replica_casnp_g 0 nb 0 1
Ereplica_casnp_s replica_casnp_s 0 xdut.foldp 0 1
Xreplica_casnp replica_casnp_d replica_casnp_g replica_casnp_s 0 sg13_lv_nmos w=8u l=1u
Ereplica_casnn_d replica_casnn_d 0 outn 0 1
Ereplica_casnn_g replica_casnn_g 0 xdut.ncg_n 0 1
Ereplica_casnn_s replica_casnn_s 0 xdut.foldn 0 1
Xreplica_casnn replica_casnn_d replica_casnn_g replica_casnn_s 0 sg13_lv_nmos w=8u l=1u
Ereplica_caspp_d replica_caspp_d 0 outp 0 1
Ereplica_caspp_g replica_caspp_g 0 pb 0 1
Ereplica_caspp_s replica_caspp_s 0 xdut.topp 0 1
Xreplica_caspp replica_caspp_d replica_caspp_g replica_caspp_s vdd sg13_lv_pmos w=16u l=1u
Ereplica_caspn_d replica_caspn_d 0 outn 0 1
Ereplica_caspn_g replica_caspn_g 0 xdut.pcg_n 0 1
Ereplica_caspn_s replica_caspn_s 0 xdut.topn 0 1
Xreplica_caspn replica_caspn_d replica_caspn_g replica_caspn_s vdd sg13_lv_pmos w=16u l=1u
Ereplica_sinkp_d replica_sinkp_d 0 xdut.foldp 0 1
Ereplica_sinkp_g replica_sinkp_g 0 xdut.vbn 0 1
Xreplica_sinkp replica_sinkp_d replica_sinkp_g 0 0 sg13_lv_nmos w=12u l=10u ng=4
Ereplica_sinkn_d replica_sinkn_d 0 xdut.foldn 0 1
Ereplica_sinkn_g replica_sinkn_g 0 xdut.vbn 0 1
Xreplica_sinkn replica_sinkn_d replica_sinkn_g 0 0 sg13_lv_nmos w=12u l=10u ng=4

.control
set num_threads=1
set margin_code = "$&margin_code"
save inp inn outp outn inp2 inn2 voutp2#branch

* the output pole sits near 10 Hz, so start at 1 mHz
foreach k 00 11 31
  alterparam code = $k
  reset
  ac dec 10 1m 100meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gm = i(voutp2) / (v(inp2) - v(inn2))
  wrdata ota_gain_c{$k}.txt h gm
end

* margins and gain at the chosen code
alterparam code = $margin_code
reset
op
echo "code $margin_code" > ota_gain_margins.txt
foreach name casnp casnn sinkp sinkn
  let margin = 1000 * (@n.xreplica_{$name}.nsg13_lv_nmos[vds] - @n.xreplica_{$name}.nsg13_lv_nmos[vdss])
  echo "$name $&margin" >> ota_gain_margins.txt
end
foreach name caspp caspn
  let margin = 1000 * (abs(@n.xreplica_{$name}.nsg13_lv_pmos[vds]) - abs(@n.xreplica_{$name}.nsg13_lv_pmos[vdss]))
  echo "$name $&margin" >> ota_gain_margins.txt
end
ac dec 10 1m 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gm = i(voutp2) / (v(inp2) - v(inn2))
wrdata ota_gain_code.txt h gm
.endc
.end
