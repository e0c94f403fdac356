Narif input-referred noise
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* input at rest, small-signal unit for the code search and the noise reference
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.include benches/include/search.spice

.control
option sparse
noise v(outp, outn) Vin dec 20 100 100k
setplot noise1
wrdata noise_in.txt inoise_spectrum

* the 25 kHz corner over its own band
* The sweep stops at 30 kHz because a decade grid from 100 Hz has no point at 25 kHz.
alterparam fsel = 1
reset
noise v(outp, outn) Vin dec 20 100 30k
setplot noise3
wrdata noise_in25.txt inoise_spectrum
.endc
.end
