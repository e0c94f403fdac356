Narif model distortion
Vvcm vcm 0 0.4

* each copy: input through 1 kOhm per side, output loaded by the ADC driver
$COPIES

* Tight tolerances keep the integration error below the harmonics of the smallest input.
.options reltol=1e-7 abstol=1e-16 vntol=1e-10 method=gear maxord=2

.control
pre_osdi $OSDI
set num_threads=1
tran $STEP $STOP 0 $STEP
$RESPONSES
wrdata $DATA $OUTPUTS
.endc
.end
