ironshunt_filter settling after a full-scale step of the sense current
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
vtieout outfb out 0
vtiedrive drivefb drive 0
iz 0 out pwl(0 0 0.2u 0 0.21u 30u 2.2u 30u 2.21u 0 4.2u 0)

.control
set noaskquit
tran 2n 4.2u
let vd = v(out)-v(ref)
meas tran v_low find vd at=0.19u
meas tran v_high find vd at=2.19u
meas tran v_end find vd at=4.19u
let tol = 0.01*(v_high-v_low)
let up = abs(vd-v_high)
let down = abs(vd-v_end)
meas tran t_up when up=$&tol fall=last from=0.2u to=2.2u
meas tran t_down when down=$&tol fall=last from=2.2u to=4.2u
let settle_up_us = (t_up-0.2u)*1e6
let settle_down_us = (t_down-2.2u)*1e6
echo "settle_us = $&settle_up_us"
echo "settle_us = $&settle_down_us"
let idd = -i(vsupply)
meas tran idd_avg avg idd from=0.1u to=0.19u
let idd_ua = idd_avg*1e6 - 10
echo "idd_idle_ua = $&idd_ua"
.endc
.end
