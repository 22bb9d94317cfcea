ironshunt gain and phase from the input pins to OUT - REF, for the datasheet
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=18.75m
.save v(inp) v(inn) v(out) v(ref)

.control
alter vplus ac = 1
ac dec 40 1k 100meg
let response = (v(out) - v(ref)) / (v(inp) - v(inn))
let real_part = real(response)
let imaginary_part = imag(response)
set wr_singlescale
set wr_vecnames
wrdata datasheet_ac.txt real_part imaginary_part
let gain_dc_vv = mag(response[0])
echo "gain_dc_vv = $&gain_dc_vv"
.endc
.end
