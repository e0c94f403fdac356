repsw switch on-resistance over the signal range

* Supplies and levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vsig sig 0 0.45
ebias bias 0 sig 0 1
voff vb bias 0.3

* Straight chopper, replica on
* Every pin on the reference side sits at sig and each switch carries 0.5 uA from it.
xs0 sig sig sig inp0 inn0 outp0 outn0 sig sig vb vbr0 0 0 hi vdd 0 repsw
is0a inp0 0 0.5u
is0b inn0 0 0.5u
is0c outp0 0 0.5u
is0d outn0 0 0.5u
is0e vbr0 0 0.5u

* Cross chopper
xs1 sig sig sig inp1 inn1 outp1 outn1 sig sig vb vbr1 hi 0 hi vdd 0 repsw
is1a inp1 0 0.5u
is1b inn1 0 0.5u
is1c outp1 0 0.5u
is1d outn1 0 0.5u
is1e vbr1 0 0.5u

* Preload, replica off
xs2 sig sig sig inp2 inn2 outp2 outn2 capp2 capn2 vb vbr2 0 hi 0 vdd 0 repsw
is2a inp2 0 0.5u
is2b inn2 0 0.5u
is2c capp2 0 0.5u
is2d capn2 0 0.5u
rs2c outp2 sig 1g
rs2d outn2 sig 1g

.control
set num_threads=1
dc vsig 0.35 0.6 0.01

* Resistance of each switch
let r_cal_inp = (v(sig) - v(inp0)) / 0.5u
let r_vcm_inn = (v(sig) - v(inn0)) / 0.5u
let r_cal_inn = (v(sig) - v(inn1)) / 0.5u
let r_vcm_inp = (v(sig) - v(inp1)) / 0.5u
let r_str_p = (v(sig) - v(outp0)) / 0.5u
let r_str_n = (v(sig) - v(outn0)) / 0.5u
let r_crs_p = (v(sig) - v(outp1)) / 0.5u
let r_crs_n = (v(sig) - v(outn1)) / 0.5u
let r_pre_p = (v(sig) - v(capp2)) / 0.5u
let r_pre_n = (v(sig) - v(capn2)) / 0.5u
let r_rst_inp = (v(sig) - v(inp2)) / 0.5u
let r_rst_inn = (v(sig) - v(inn2)) / 0.5u
let r_en = (v(vb) - v(vbr0)) / 0.5u
let vbp_off = v(vbr2)

print v(sig) r_cal_inp r_cal_inn r_vcm_inp r_str_p r_crs_p r_pre_p r_pre_n r_en

* Worst over the range
foreach name r_cal_inp r_vcm_inn r_cal_inn r_vcm_inp r_str_p r_str_n r_crs_p r_crs_n r_pre_p r_pre_n r_rst_inp r_rst_inn r_en
  let rmax = vecmax({$name}) / 1k
  echo "{$name}_max_kohm = $&rmax"
end
let rmin = vecmin(vbp_off)
echo "vbp_rep_off_min_v = $&rmin"
.endc
.end
