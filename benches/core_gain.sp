ironshunt sense core dc gain, the sense cell alone
.include ip/ironshunt_bias.spice
.include benches/drive.spice
.param vcm=0.8 vs=0

xbias vdd 0 ibsense ibfilter ironshunt_bias
xdut vdd 0 inp inn ref out xs xs ibsense ironshunt_sense
vsupply vdd 0 {vdd}

* the filter's bias input is a 10 uA diode, drawn here as its own device
xmfilter ibfilter ibfilter 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* a line through 3.75 and 33.75 mV at the row's common mode
.control
alter vplus dc = 1.875m
alter vminus dc = 1.875m
op
let in_low = v(inp) - v(inn)
let out_low = v(out) - v(ref)
set in_low = $&in_low
set out_low = $&out_low
alter vplus dc = 16.875m
alter vminus dc = 16.875m
op
let gain_vv = (v(out) - v(ref) - ($out_low)) / (v(inp) - v(inn) - ($in_low))
let offset_mv = 1000 * (($out_low) / gain_vv - ($in_low))
echo "gain_vv = $&gain_vv"
echo "offset_mv = $&offset_mv"
.endc
.end
