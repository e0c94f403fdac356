strongarm input-referred offset, one mismatch sample

* Supplies
vdd vdd 0 {vdd}

* Differential input around 0.45 V on 10 pF per side
vp sp 0 0.45
vn sn 0 0.45
rp sp inp 10k
rn sn inn 10k
xcp inp 0 cap_cmim w=81.65u l=81.65u
xcn inn 0 cap_cmim w=81.65u l=81.65u

* One strobe at 20 ns through the kit buffer
vclk clk_src 0 pwl(0 0 20n 0 20.1n {vdd})
xbclk clk clk_src vdd 0 sg13g2_buf_1

* Device under test and its load
xdut inp inn clk out vdd 0 strongarm
xload out_buf out vdd 0 sg13g2_buf_1

.control
set num_threads=1

* Bisect the input difference at which out flips
let low = -10e-3
let high = 10e-3
let step = 0
let lastbit = 0
let retries = 0
while step lt 14
  let mid = (low + high) / 2
  let vpos = 0.45 + mid / 2
  let vneg = 0.45 - mid / 2
  alter vp dc = $&vpos
  alter vn dc = $&vneg
  tran 0.5n 80n 0 0.2n

  * Rerun with a finer step if the run stopped short
  * A stopped run leaves no new value, and bisecting on the old one would go astray.
  let tend = time[length(time) - 1]
  if tend lt 79e-9
    let retries = retries + 1
    tran 0.1n 80n 0 0.05n
  end
  meas tran vout find v(out) at=75n
  if vout gt 0.6
    let high = mid
    let lastbit = 1
  else
    let low = mid
    let lastbit = 0
  end
  let step = step + 1
end
let offset = (low + high) / 2 * 1e3
echo "offset_mv = $&offset"
echo "short_runs = $&retries"

* Repeat the last point to see that the sample held
alter vp dc = $&vpos
alter vn dc = $&vneg
tran 0.5n 80n 0 0.2n
meas tran vrepeat find v(out) at=75n
let held = 0
if (vrepeat gt 0.6) eq lastbit
  let held = 1
end
echo "sample_held = $&held"
.endc
.end
