* Narif bench fixture

* calibration aim
* The search decides where the ramp meets cal_th, and that point sits half of the coarsest code
* step (3.0%, fast_hot) above 100 kHz. The 143.9 mV take the ramp's ratio to the filter's corner, the
* chop's step and the preload's pull from the strobe residues of the whole circuit.
.param cal_in_mv=20 cal_th_mv=143.9

.param supply_start=1 ramp_start=1u ramp_time=1u
.param fsel=0
Vdd vdd 0 pwl(0 {supply_start * vdd} {ramp_start} {supply_start * vdd} {ramp_start + ramp_time} {vdd})

* references through their source impedances
Vvcm vcm_ref 0 0.4
Rvcm vcm_ref vcm 10k
Vcin cal_in_ref 0 {0.4 + cal_in_mv * 1m}
Rcin cal_in_ref cal_in 1k
Vcth cal_th_ref 0 {0.4 + cal_th_mv * 1m}
Rcth cal_th_ref cal_th 1k

* corner select, low for 100 kHz
Vfsel fsel 0 {fsel * vdd}

* differential input from the bench's source sd, through the source impedance
Vcmi cmi 0 0.4
Esp sp cmi sd 0 0.5
Esn sn cmi sd 0 -0.5
Rsp sp inp 1k
Rsn sn inn 1k

* filter and the ADC driver it loads
Xnarif inp inn outp outn vcm cal_in cal_th code0 code1 code2 code3 code4
+ bias_en cal_en rep_rst chop strobe cmp fsel vdd 0 narif
Cadcp outp 0 0.25p
Cadcn outn 0 0.25p
