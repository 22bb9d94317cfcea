ironshunt_bias dc operating point and sensitivity

VSUP VDD 0 {vdd}
XDUT VDD 0 IBS IBF ironshunt_bias
VMS IBS NS 0
VMF IBF NF 0
XLS NS NS 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLF NF NF 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ports held at both ends of their range
XDUT2 VDD 0 PS PF ironshunt_bias
VPS PS 0 0.45
VPF PF 0 0.8

.control

* operating point, vn near 0.6 V marks the live state
op
echo "vn = $&v(xdut.vn)"
echo "vp = $&v(xdut.vp)"
echo "vr = $&v(xdut.vr)"
echo "vs = $&v(xdut.vs)"
echo "vport = $&v(ns)"

let ib_sense_ua = i(vms)*1e6
let ib_filter_ua = i(vmf)*1e6
echo "ib_sense_ua = $&ib_sense_ua"
echo "ib_filter_ua = $&ib_filter_ua"
let match_pct = 200 * (ib_sense_ua - ib_filter_ua) / (ib_sense_ua + ib_filter_ua)
echo "match_pct = $&match_pct"
let is45 = i(vps)*1e6
let if80 = i(vpf)*1e6
echo "port045_ua = $&is45"
echo "port080_ua = $&if80"

* regions
show all : vgs vds vth vdsat id gm gds

* supply ends
dc VSUP 1.62 1.98 0.36
let ibs = i(vms)*1e6
let ibf = i(vmf)*1e6
let ibs_lo = ibs[0]
let ibs_hi = ibs[1]
let ibf_lo = ibf[0]
let ibf_hi = ibf[1]
echo "ib_sense_vdd162_ua = $&ibs_lo"
echo "ib_sense_vdd198_ua = $&ibs_hi"
echo "ib_filter_vdd162_ua = $&ibf_lo"
echo "ib_filter_vdd198_ua = $&ibf_hi"
.endc
.end
