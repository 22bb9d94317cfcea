ironshunt_filter settling after a full-scale step of the sense current
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
vtieout outfb out 0
vtiedrive drivefb drive 0
iz 0 out pwl(0 0 0.2u 0 0.21u 30u 2.2u 30u 2.21u 0 4.2u 0)

.control
set noaskquit
tran 2n 4.2u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(ref)
let idd = -i(vsupply)
meas tran idd_avg avg idd from=0.1u to=0.19u
let idd_ua = idd_avg*1e6 - 10
echo "idd_idle_ua = $&idd_ua"
.endc
.end
