Narif transconductor for the model
.include $HEADER
.include $NETLIST

.param code=$CODE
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
Vref ref 0 0.4

* Each copy has its own vcm pin through 10 kOhm and its own CMFB loop. Every output is held at
* vcm or driven around it, and a held input sits at vcm.

* transfer: differential input through 1 kOhm per side, outputs held
Rvcm_t ref vcm_t 10k
Vsig sig 0 dc 0
Esp sp ref sig 0 0.5
Esn sn ref sig 0 -0.5
Rsp sp inp_t 1k
Rsn sn inn_t 1k
Xtransfer inp_t inn_t outp_t outn_t vcm_t cm_t cm_t vbp nb_t nb_t pb_t pb_t en vdd 0 ota
Vtp outp_t ref 0
Vtn outn_t ref 0

* output admittance: inputs held, outputs driven differentially
Rvcm_o ref vcm_o 10k
Xoutput ref ref outp_o outn_o vcm_o cm_o cm_o vbp nb_o nb_o pb_o pb_o en vdd 0 ota
Vop outp_o ref dc 0 ac 0.5
Von outn_o ref dc 0 ac 0.5 180

* input admittance: inputs driven differentially, outputs held
Rvcm_i ref vcm_i 10k
Vip inp_i ref dc 0 ac 0.5
Vin inn_i ref dc 0 ac 0.5 180
Xinput inp_i inn_i outp_i outn_i vcm_i cm_i cm_i vbp nb_i nb_i pb_i pb_i en vdd 0 ota
Vip_o outp_i ref 0
Vin_o outn_i ref 0

.control
set num_threads=1

* each code in turn
foreach code $CODES
  alterparam code = $code
  reset

  * transfer, the differential half of the two output currents
  dc Vsig -$SPAN $SPAN $STEP
  let current = (i(vtp) - i(vtn)) / 2
  wrdata ota_dc_c{$code}.txt current
  destroy all

  * admittances per side, each source driving 0.5 V
  ac dec 10 0.1 1meg
  let output_admittance = -i(vop) / 0.5
  let input_admittance = -i(vip) / 0.5
  wrdata ota_ac_c{$code}.txt output_admittance input_admittance
  destroy all
end
.endc
.end
