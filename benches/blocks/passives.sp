resistor string and mim array alone, for the pure r c cutoff at each corner
.param units=7 fixed=3.8p
.csparam units={units} fixed={fixed}

* the four 2.5 kOhm units of R, read with 10 uA
irun 0 rt dc 10u
xr1 rt r1 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xr2 r1 r2 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xr3 r2 r3 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xr4 r3 0 0 sky130_fd_pr__res_high_po_5p73 l=42.86

* one 20 um mim unit driven at 1 MHz
vc top 0 dc 0.8 ac 1
xc top 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* fixed is the capacitance at CF and OUT that does not follow the mim corner: C_eff of the
* filter cell at tt from its f_3dB in filter_ac (9.44 pF) less the seven units
.control
op
let r_ohm = v(rt)/10u
set r_ohm = $&r_ohm
ac lin 1 1meg 1meg
let c_unit = -imag(i(vc))/(2*pi*1e6)
let c_unit_pf = c_unit*1e12
let c_array_pf = c_unit_pf*units
let f_rc = 1/(2*pi*$r_ohm*(c_unit*units + fixed))
let f_rc_mhz = f_rc/1e6
echo "r_ohm = $r_ohm"
echo "c_unit_pf = $&c_unit_pf"
echo "c_array_pf = $&c_array_pf"
echo "f_rc_mhz = $&f_rc_mhz"
.endc
.end
