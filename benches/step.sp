ironshunt settling after a full-scale step of the shunt voltage
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* 37.5 mV split over the two inputs, 10 ns edges at 1 us and 4 us
.control
alter @vplus[pwl] = [ 0 0 1u 0 1.01u 18.75m 4u 18.75m 4.01u 0 ]
alter @vminus[pwl] = [ 0 0 1u 0 1.01u 18.75m 4u 18.75m 4.01u 0 ]
tran 2n 7u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(ref)
.endc
.end
