Bank switch on-resistance and open-switch load

* Supplies and levels
vdd vdd 0 {vdd}
vcm vcm 0 0.4

* Bank in, driven differentially from its nodes
vinp np1 0 dc 0.4 ac 0.5
vinn nn1 0 dc 0.4 ac -0.5
xin np1 nn1 vcm vdd 0 0 bank

* Bank out, its plates held at vcm
voutp np0 0 dc 0.4 ac 0.5
voutn nn0 0 dc 0.4 ac -0.5
xout np0 nn0 vcm 0 vdd 0 bank

* Bank asleep, closed onto nodes at vss, its hold switches open
vcm_slp vcm_slp 0 0.4
xasleep 0 0 vcm_slp vdd 0 0 bank

* Hold switch sizes asleep, 0.4 V from vcm to a plate at vss
vh1 h1 0 0.4
xh1 h1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
vh2 h2 0 0.4
xh2 h2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
vh3 h3 0 0.4
xh3 h3 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vh4 h4 0 0.4
xh4 h4 0 0 0 sg13_lv_nmos w=0.3u l=0.18u
vh5 h5 0 0.4
xh5 h5 0 0 0 sg13_lv_nmos w=0.3u l=0.25u
vh6 h6 0 0.4
xh6 h6 0 0 0 sg13_lv_nmos w=0.3u l=0.5u

.control
set num_threads=1

* Leakage asleep, from a transient because an operating point can fail silently
tran 10n 1u
let unit_leak_na = -i(vcm_slp)[length(time) - 1] * 1e9
echo "asleep_vcm_leak_na = $&unit_leak_na"
foreach size 1 2 3 4 5 6
  let leak = -i(vh{$size})[length(time) - 1] * 1e9
  echo "hold{$size}_leak_na = $&leak"
end

ac lin 1 25k 25k

* Series resistance and bank per side, the floating MIM's middle at virtual ground
let omega = 2 * pi * 25e3
let z = 0.5 / (-i(vinp))
let ron = real(z)
let cbank = -1 / (omega * imag(z))
let ron_c_w25k = ron * cbank * omega
let ron_ohm = ron
let cbank_pf = cbank * 1e12
echo "ron_ohm = $&ron_ohm"
echo "cbank_pf = $&cbank_pf"
echo "ron_c_w25k = $&ron_c_w25k"

* Load of the open switch on its node
let coff_ff = imag(-i(voutp) / 0.5) / omega * 1e15
echo "coff_ff = $&coff_ff"
.endc
.end
