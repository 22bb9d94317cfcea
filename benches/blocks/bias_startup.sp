ironshunt_bias start-up from zero, 1 us and 1 ms supply ramps

* fast ramp
VDDF VDDF 0 DC {vdd} PWL(0 0 1u {vdd})
XFAST VDDF 0 FS FF ironshunt_bias
VMFS FS LFS 0
VMFF FF LFF 0
XLFS LFS LFS 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLFF LFF LFF 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* slow ramp
VDDS VDDS 0 DC {vdd} PWL(0 0 1m {vdd})
XSLOW VDDS 0 SS SF ironshunt_bias
VMSS SS LSS 0
VMSF SF LSF 0
XLSS LSS LSS 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLSF LSF LSF 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
save i(vddf) i(vmfs) i(vmff) i(vdds) i(vmss) i(vmsf) v(vdds)
save @m.xfast.xms1a.msky130_fd_pr__pfet_01v8[id] @m.xfast.xms3.msky130_fd_pr__nfet_01v8[id]
save @m.xslow.xms1a.msky130_fd_pr__pfet_01v8[id] @m.xslow.xms3.msky130_fd_pr__nfet_01v8[id]

* operating point at full supply, each instance with its own mismatch
op
let op_value = i(vmfs)
set op_fast_sense = $&op_value
let op_value = i(vmff)
set op_fast_filter = $&op_value
let op_value = i(vmss)
set op_slow_sense = $&op_value
let op_value = i(vmsf)
set op_slow_filter = $&op_value
let op_sense_ua = i(vmss) * 1e6
let op_filter_ua = i(vmsf) * 1e6
echo "op_sense_ua = $&op_sense_ua"
echo "op_filter_ua = $&op_filter_ua"

* every node and source at zero
tran 50n 1.04m 0 0.2u uic

* end values over the last 2 us; the record runs 40 us past the ramp
meas tran fast_sense avg i(vmfs) from=1.038m to=1.04m
meas tran fast_filter avg i(vmff) from=1.038m to=1.04m
meas tran fast_supply avg i(vddf) from=1.038m to=1.04m
meas tran fast_pullup avg @m.xfast.xms1a.msky130_fd_pr__pfet_01v8[id] from=1.038m to=1.04m
meas tran fast_inject avg @m.xfast.xms3.msky130_fd_pr__nfet_01v8[id] from=1.038m to=1.04m
meas tran slow_sense avg i(vmss) from=1.038m to=1.04m
meas tran slow_filter avg i(vmsf) from=1.038m to=1.04m
meas tran slow_supply avg i(vdds) from=1.038m to=1.04m
meas tran slow_pullup avg @m.xslow.xms1a.msky130_fd_pr__pfet_01v8[id] from=1.038m to=1.04m
meas tran slow_inject avg @m.xslow.xms3.msky130_fd_pr__nfet_01v8[id] from=1.038m to=1.04m
meas tran vdd_end avg v(vdds) from=1.038m to=1.04m

* both outputs with their operating points, for the start-up time of each ramp
set wr_singlescale
set wr_vecnames
let i_fast_sense = i(vmfs)
let i_fast_filter = i(vmff)
let op_fast_sense = 0 * time + $op_fast_sense
let op_fast_filter = 0 * time + $op_fast_filter
wrdata bias_fast.txt i_fast_sense i_fast_filter op_fast_sense op_fast_filter
let i_slow_sense = i(vmss)
let i_slow_filter = i(vmsf)
let op_slow_sense = 0 * time + $op_slow_sense
let op_slow_filter = 0 * time + $op_slow_filter
wrdata bias_slow.txt i_slow_sense i_slow_filter op_slow_sense op_slow_filter

* supply at which the slow-ramp output passes half its end value
let slow_on = vecmin(time + (i(vmss) lt 0.5 * slow_sense))
let start_vdd = slow_on * 1e3 * vdd_end

* overshoot once started
meas tran fast_peak max i(vmfs) from=1u to=1.04m
meas tran slow_peak max i(vmss) from=1m to=1.04m
let fast_overshoot_pct = 100 * (fast_peak / fast_sense - 1)
let slow_overshoot_pct = 100 * (slow_peak / slow_sense - 1)

let ib_sense_ua = slow_sense * 1e6
let ib_filter_ua = slow_filter * 1e6
let supply_ua = -slow_supply * 1e6
let startup_ua = (abs(slow_pullup) + abs(slow_inject)) * 1e6
let inject_ua = abs(slow_inject) * 1e6
let startup_pct = 100 * startup_ua / ib_sense_ua
let fast_ib_sense_ua = fast_sense * 1e6
let fast_ib_filter_ua = fast_filter * 1e6
let fast_supply_ua = -fast_supply * 1e6
let fast_startup_ua = (abs(fast_pullup) + abs(fast_inject)) * 1e6
echo "ib_sense_ua = $&ib_sense_ua"
echo "ib_filter_ua = $&ib_filter_ua"
echo "supply_ua = $&supply_ua"
echo "startup_ua = $&startup_ua"
echo "inject_ua = $&inject_ua"
echo "startup_pct = $&startup_pct"
echo "start_vdd = $&start_vdd"
echo "overshoot_pct = $&slow_overshoot_pct"
echo "fast_ib_sense_ua = $&fast_ib_sense_ua"
echo "fast_ib_filter_ua = $&fast_ib_filter_ua"
echo "fast_supply_ua = $&fast_supply_ua"
echo "fast_startup_ua = $&fast_startup_ua"
echo "fast_overshoot_pct = $&fast_overshoot_pct"

.endc
.end
