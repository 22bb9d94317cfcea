ironshunt full-scale step of the shunt voltage, for the datasheet
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0
.save v(out) v(ref)

* 37.5 mV up at 1 us and back at 5 us, split over the two inputs with 10 ns edges
.control
alter @vplus[pwl] = [ 0 0 1u 0 1.01u 18.75m 5u 18.75m 5.01u 0 ]
alter @vminus[pwl] = [ 0 0 1u 0 1.01u 18.75m 5u 18.75m 5.01u 0 ]
tran 2n 9u
set wr_singlescale
set wr_vecnames
wrdata datasheet_step.txt v(out) v(ref)
let output = v(out) - v(ref)
meas tran full_scale_v avg output from=4.5u to=5u
.endc
.end
