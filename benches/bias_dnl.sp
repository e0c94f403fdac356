Narif bias trim DAC linearity

* Code k is held from 30 us + k 10 us for 10 us, counting up from 0 to 31, after a wake at 1 us.
* Each bit is a pulse at its own binary period, so every code is visited once in order.
.param first=30u step=10u
Vdd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 1u 5n 5n 1 2)
Vc0 c0 0 pulse(0 {vdd} {first + 1 * step} 10n 10n {1 * step - 10n} {2 * step})
Vc1 c1 0 pulse(0 {vdd} {first + 2 * step} 10n 10n {2 * step - 10n} {4 * step})
Vc2 c2 0 pulse(0 {vdd} {first + 4 * step} 10n 10n {4 * step - 10n} {8 * step})
Vc3 c3 0 pulse(0 {vdd} {first + 8 * step} 10n 10n {8 * step - 10n} {16 * step})
Vc4 c4 0 pulse(0 {vdd} {first + 16 * step} 10n 10n {16 * step - 10n} {32 * step})
Xbias vbp en c0 c1 c2 c3 c4 vdd 0 bias

* one transconductor tail on vbp, its drain held 0.4 V below the supply
Xtail tail vbp vdd vdd sg13_lv_pmos w=6u l=10u
Vtail tail 0 {vdd - 0.4}

.control
set num_threads=1
save vtail#branch
tran 0.5u 350u 0 0.2u
linearize vtail#branch

* tail current at the end of every code, in uA
let current = vector(32)
let k = 0
while k < 32
  let index = (30u + (k + 1) * 10u - 0.5u) / 0.5u
  let current[k] = vtail#branch[index] * 1e6
  let k = k + 1
end

* steps against the average step of the whole range
let lsb = (current[31] - current[0]) / 31
let worst = 0
let falls = 0
let k = 1
while k < 32
  let dnl = (current[k] - current[k - 1]) / lsb - 1
  if abs(dnl) > worst
    let worst = abs(dnl)
  end
  if current[k] <= current[k - 1]
    let falls = falls + 1
  end
  let k = k + 1
end
let first_ua = current[0]
let last_ua = current[31]
let lsb_na = lsb * 1000
echo "i_code0_ua = $&first_ua"
echo "i_code31_ua = $&last_ua"
echo "lsb_na = $&lsb_na"
echo "falling_steps = $&falls"
echo "dnl_max_lsb = $&worst"
.endc
.end
