ironshunt_filter lowpass response from the sense current to OUT minus REF
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
vtieout outfb out 0
vtiedrive drivefb drive 0
iz 0 out dc 0 ac 1

.control
set noaskquit
op
let r_ohm = (v(rt)-v(ref))/10u
set r_ohm = $&r_ohm
ac dec 40 10k 100meg
let h = (v(out)-v(ref))/$r_ohm
let hdb = db(h)
let h0 = hdb[0]
let h3 = h0 - 3
set h3 = $&h3
meas ac f3db when hdb=$h3 fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
let peaking_db = vecmax(hdb) - h0
echo "peaking_db = $&peaking_db"
let gain_lf = mag(h[0])
echo "gain_lf = $&gain_lf"

* stopband
meas ac att_3mhz_db find hdb at=3meg
meas ac att_6mhz_db find hdb at=6meg
meas ac att_15mhz_db find hdb at=15meg
meas ac level_10mhz_db find hdb at=10meg
let rejection_db = h0 - level_10mhz_db
echo "rejection_db = $&rejection_db"
.endc
.end
