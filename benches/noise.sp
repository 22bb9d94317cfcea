ironshunt input-referred noise from 1 kHz to 1.59 MHz
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=3.75m

* vplus alone carries the whole difference, so it is the input that noise is referred to
.control
alter vplus ac = 1
noise v(out, ref) vplus dec 20 1k 1.59meg
setplot noise2
let vn_in_uv = 1e6 * inoise_total
let vn_out_uv = 1e6 * onoise_total
echo "vn_out_uv = $&vn_out_uv"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
