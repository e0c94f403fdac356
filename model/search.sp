Narif corner of the transistor biquad for the model
.include $HEADER
.include $NETLIST
.include $STDCELLS
.include $ROOT/netlists/biquad.spice
.include $ROOT/netlists/replica.spice
.include $ROOT/netlists/narif.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/logic.spice

* input at rest, small-signal unit for the search and the response
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.include $ROOT/benches/include/search.spice

.control
set num_threads=1

* read back the code that the search left applied
echo > search_code.txt
foreach bit 0 1 2 3 4
  let level = @vheld_code{$bit}[dc]
  echo code$bit $&level >> search_code.txt
end

* response at that code, finer than the search's
ac dec 100 1k 1meg
let h = v(outp) - v(outn)
wrdata search_ac.txt h
destroy all

* the same code with the banks switched in
alterparam fsel = 1
reset
ac dec 100 1k 1meg
let h = v(outp) - v(outn)
wrdata search_ac_fsel.txt h
.endc
.end
