ironshunt_bias supply steps and port voltages, from a 1 us ramp

* supply: ramp to vdd, then 1.98 V, 1.62 V and back, 10 ns edges
VSUP VDD 0 PWL(0 0 1u {vdd} 30u {vdd} 30.01u 1.98 60u 1.98 60.01u 1.62 90u 1.62 90.01u {vdd})
XDUT VDD 0 IBS IBF ironshunt_bias
VMS IBS NS 0
VMF IBF NF 0
XLS NS NS 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLF NF NF 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ports held at both ends of their range
XPORT VDD 0 PL PH ironshunt_bias
VPL PL 0 0.45
VPH PH 0 0.8

.control
save i(vms) i(vmf) i(vpl) i(vph) v(ns)
tran 10n 120u 0 50n uic

* plateaus
meas tran s_nom avg i(vms) from=28u to=30u
meas tran s_hi avg i(vms) from=58u to=60u
meas tran s_lo avg i(vms) from=88u to=90u
meas tran s_end avg i(vms) from=118u to=120u
meas tran f_hi avg i(vmf) from=58u to=60u
meas tran f_lo avg i(vmf) from=88u to=90u
meas tran port_lo_nom avg i(vpl) from=28u to=30u
meas tran port_hi_nom avg i(vph) from=28u to=30u
meas tran v_port avg v(ns) from=28u to=30u

* step response of the loop
meas tran s_max_up max i(vms) from=30u to=60u
meas tran s_min_up min i(vms) from=30u to=60u
meas tran s_max_dn max i(vms) from=60u to=90u
meas tran s_min_dn min i(vms) from=60u to=90u

let ib_sense_vdd198_ua = s_hi * 1e6
let ib_sense_vdd162_ua = s_lo * 1e6
let ib_filter_vdd198_ua = f_hi * 1e6
let ib_filter_vdd162_ua = f_lo * 1e6
let vdd_shift_pct = 100 * (s_hi - s_lo) / s_nom
let port_shift_pct = 100 * (port_lo_nom - port_hi_nom) / port_lo_nom
let step_up_overshoot_pct = 100 * (s_max_up / s_hi - 1)
let step_up_undershoot_pct = 100 * (1 - s_min_up / s_nom)
let step_dn_overshoot_pct = 100 * (s_max_dn / s_hi - 1)
let step_dn_undershoot_pct = 100 * (1 - s_min_dn / s_lo)
let return_error_pct = 100 * (s_end / s_nom - 1)
let port_045_ua = port_lo_nom * 1e6
let port_080_ua = port_hi_nom * 1e6

echo "ib_sense_vdd162_ua = $&ib_sense_vdd162_ua"
echo "ib_sense_vdd198_ua = $&ib_sense_vdd198_ua"
echo "ib_filter_vdd162_ua = $&ib_filter_vdd162_ua"
echo "ib_filter_vdd198_ua = $&ib_filter_vdd198_ua"
echo "vdd_shift_pct = $&vdd_shift_pct"
echo "port_045_ua = $&port_045_ua"
echo "port_080_ua = $&port_080_ua"
echo "port_shift_pct = $&port_shift_pct"
echo "port_v = $&v_port"
echo "step_up_overshoot_pct = $&step_up_overshoot_pct"
echo "step_up_undershoot_pct = $&step_up_undershoot_pct"
echo "step_dn_overshoot_pct = $&step_dn_overshoot_pct"
echo "step_dn_undershoot_pct = $&step_dn_undershoot_pct"
echo "return_error_pct = $&return_error_pct"
.endc
.end
