ironshunt settling and overshoot after a small and a full-scale step of the shunt voltage
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* 3.75 mV up at 1 us and back at 4 us, then 37.5 mV up at 7 us and back at 10 us, each split
* over the two inputs with 10 ns edges
.control
alter @vplus[pwl] = [ 0 0 1u 0 1.01u 1.875m 4u 1.875m 4.01u 0 7u 0 7.01u 18.75m 10u 18.75m 10.01u 0 ]
alter @vminus[pwl] = [ 0 0 1u 0 1.01u 1.875m 4u 1.875m 4.01u 0 7u 0 7.01u 18.75m 10u 18.75m 10.01u 0 ]
tran 2n 13u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(out) v(ref)
.endc
.end
