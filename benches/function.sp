ironshunt tracking of a staircase of shunt voltages with a common-mode step
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* 0, 5, 37.5 mV at 0.8 V, then 37.5, 20, 0.5 mV at 1.1 V; plateaus of 3 us, 10 ns edges
.control
alter @vplus[pwl] = [ 0 0 3u 0 3.01u 2.5m 6u 2.5m 6.01u 18.75m 12u 18.75m 12.01u 10m 15u 10m 15.01u 0.25m ]
alter @vminus[pwl] = [ 0 0 3u 0 3.01u 2.5m 6u 2.5m 6.01u 18.75m 12u 18.75m 12.01u 10m 15u 10m 15.01u 0.25m ]
alter @vcommon[pwl] = [ 0 0.8 9u 0.8 9.01u 1.1 ]
tran 5n 18u
set wr_singlescale
set wr_vecnames
wrdata function.txt v(inp) v(inn) v(out) v(ref)
.endc
.end
