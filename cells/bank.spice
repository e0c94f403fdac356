* Switched capacitor bank

.subckt bank np nn vcm on hold vss

* Floating MIM, 15 pF between the plates, sized so that fc25 = fc/4 at typ
* Two halves with plates swapped, so each plate sees the same bottom-plate parasitic. Each half is
* eight units, together the capacitance of one 70.75 um square less the drawn bank's own plate and
* wiring capacitance (cells/size_bank.py).
xca_1 pa pb cap_cmim w=24.88u l=24.88u
xca_2 pa pb cap_cmim w=24.88u l=24.88u
xca_3 pa pb cap_cmim w=24.88u l=24.88u
xca_4 pa pb cap_cmim w=24.88u l=24.88u
xca_5 pa pb cap_cmim w=24.88u l=24.88u
xca_6 pa pb cap_cmim w=24.88u l=24.88u
xca_7 pa pb cap_cmim w=24.88u l=24.88u
xca_8 pa pb cap_cmim w=24.88u l=24.88u
xcb_1 pb pa cap_cmim w=24.88u l=24.88u
xcb_2 pb pa cap_cmim w=24.88u l=24.88u
xcb_3 pb pa cap_cmim w=24.88u l=24.88u
xcb_4 pb pa cap_cmim w=24.88u l=24.88u
xcb_5 pb pa cap_cmim w=24.88u l=24.88u
xcb_6 pb pa cap_cmim w=24.88u l=24.88u
xcb_7 pb pa cap_cmim w=24.88u l=24.88u
xcb_8 pb pa cap_cmim w=24.88u l=24.88u

* Bank switches
* 303 ohm at slow_cold, so Ron Cbank 2 pi 25 kHz is 0.0016 per side. Open, each adds 6.8 fF to its
* node, 0.07% of C1.
xsp np on pa vss sg13_lv_nmos w=10u l=0.13u ng=2
xsn nn on pb vss sg13_lv_nmos w=10u l=0.13u ng=2

* Hold switches to vcm while the bank is out
* Asleep they stand off 0.4 V from vcm to a plate at vss. At fast_hot this size leaks 0.15 nA
* there, the least of the sizes tried. The halo raises the threshold of short channels, so a longer
* device leaks more (2 nA at w=0.3u l=0.5u), and so does the narrowest (0.17 nA at w=0.15u).
xhp pa hold vcm vss sg13_lv_nmos w=0.3u l=0.13u
xhn pb hold vcm vss sg13_lv_nmos w=0.3u l=0.13u
.ends bank
