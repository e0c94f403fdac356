* Narif code search on the small-signal corner
.control
* Set each bit from the top and clear it where the corner lands above 101.5 kHz, the rounding
* point of the transient search. The code then stays applied for the analyses that follow.
alterparam held = 1
foreach bit 4 3 2 1 0
  alterparam held_code$bit = 1
  reset
  ac dec 50 1k 1meg
  let search_db = db(v(outp) - v(outn))
  meas ac search_passband find search_db at=1k
  let search_level = search_passband - 3.0103
  meas ac search_fc when search_db = $&search_level fall=1
  if search_fc > 101.5e3
    alterparam held_code$bit = 0
  end
  destroy all
end
reset
.endc
