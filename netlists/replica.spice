* Narif replica integrator
.subckt replica cal_in cal_th vcm capp capn vbp chop rst en cmo cmc vdd vss

* switches and ota
* The ota's common-mode output and control are ports, so that the loop-gain bench can open them.
Xsw cal_in cal_th vcm inp_ota inn_ota outp_ota outn_ota capp capn vbp vbp_rep chop rst en vdd vss repsw
Xota inp_ota inn_ota outp_ota outn_ota vcm cmo cmc vbp_rep nb nb pb pb en vdd vss ota

* Crep sits in the capacitor array (caps) with C1 and C2, one level up, all of it on the
* capacitor side of the output chopper.

* routes to the capacitor array and the comparator, not drawn
XWp capp vss cparasitic c=60f
XWn capn vss cparasitic c=60f
XWo1 outp_ota vss cparasitic c=10f
XWo2 outn_ota vss cparasitic c=10f
.ends replica

