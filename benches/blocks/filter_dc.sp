ironshunt_filter dc transfer and z- current offset
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
vtieout outfb out 0
vtiedrive drivefb drive 0
iz 0 out dc 0

.control
set noaskquit
op
let r_ohm = (v(rt)-v(ref))/10u
set r_ohm = $&r_ohm
let r_kohm = r_ohm/1e3
echo "r_kohm = $&r_kohm"

* at zero input the load carries only the x current that balances the copies
let ios_na = -i(vrload)*1e9
echo "ios_na = $&ios_na"
let vos_cf_mv = (v(cf)-v(out))*1e3
echo "vos_cf_mv = $&vos_cf_mv"
let idd_ua = -i(vsupply)*1e6 - 10
echo "idd_zero_ua = $&idd_ua"

alter iz dc = 3u
op
let dc_ratio = (v(out)-v(ref))/($r_ohm*3u)
echo "dc_ratio = $&dc_ratio"
let load_ratio = i(vrload)/3u
echo "load_ratio = $&load_ratio"
alter iz dc = 27u
op
let dc_ratio = (v(out)-v(ref))/($r_ohm*27u)
echo "dc_ratio = $&dc_ratio"
let load_ratio = i(vrload)/27u
echo "load_ratio = $&load_ratio"
alter iz dc = 30u
op
let idd_ua = -i(vsupply)*1e6 - 10
echo "idd_full_ua = $&idd_ua"
.endc
.end
