ironshunt small-signal response from the shunt to OUT - REF
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=18.75m

* vplus alone moves the difference by 1 V and the common mode by half of it
.control
alter vplus ac = 1
ac dec 40 1k 100meg
let response = (v(out) - v(ref)) / (v(psrc) - v(nsrc))
let level = vdb(out, ref) - db(v(psrc) - v(nsrc))
let dc_db = level[0]
let edge = dc_db - 3
meas ac f3db when level = edge fall = last
meas ac peak max level
meas ac level_6mhz find level at = 6meg
let f3db_mhz = f3db / 1e6
let gain_dc_vv = mag(response[0])
let peaking_db = peak - dc_db
echo "gain_dc_vv = $&gain_dc_vv"
let stopband_6mhz_db = dc_db - level_6mhz
echo "peaking_db = $&peaking_db"
echo "stopband_6mhz_db = $&stopband_6mhz_db"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
