Narif corner of the held filter at a list of codes
.include netlists/biquad.spice
.include netlists/replica.spice
.include netlists/narif.spice
.include benches/include/fixture.spice
.include benches/include/logic.spice

* codes to run, lowest first
.param first=2 count=4
.csparam first_code={first}
.csparam code_count={count}

* filter input at rest, unit differential for .ac
Vin sd 0 dc 0 ac 1
Vwake wake 0 {vdd}

.control
set num_threads=1
alterparam held = 1
let code = first_code
let last = first_code + code_count - 1
while code <= last
  let remaining = code
  foreach bit 0 1 2 3 4
    let level = remaining - 2 * floor(remaining / 2)
    alterparam held_code$bit = $&level
    let remaining = floor(remaining / 2)
  end
  reset
  ac dec 50 1k 1meg
  let response_db = db(v(outp) - v(outn))
  meas ac passband find response_db at=1k
  let level_db = passband - 3.0103
  meas ac corner when response_db = $&level_db fall=1
  let corner_khz = corner / 1000
  let shown = code
  echo "fc_khz_code$&shown = $&corner_khz"
  let code = code + 1
end
.endc
.end
