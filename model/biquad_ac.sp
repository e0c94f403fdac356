Narif model corner
Vvcm vcm 0 0.4

* each copy: input through 1 kOhm per side, output loaded by the ADC driver
$COPIES

.control
pre_osdi $OSDI
set num_threads=1
ac dec 100 1k 1meg
$RESPONSES
wrdata $DATA $OUTPUTS
.endc
.end
