ironshunt supply power at zero and full-scale input
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
.param vcm=0.8 vs=0

* the supply ramps from zero so that the bias must start itself
vsupply vdd 0 pwl(0 0 1u {vdd})

.control
alter @vplus[pwl] = [ 0 0 20u 0 20.01u 18.75m ]
alter @vminus[pwl] = [ 0 0 20u 0 20.01u 18.75m ]
tran 10n 40u
meas tran supply_zero avg i(vsupply) from = 15u to = 19.5u
meas tran supply_full avg i(vsupply) from = 35u to = 39.5u
meas tran volts avg v(vdd) from = 35u to = 39.5u
let power_mw = -1000 * supply_zero * volts
echo "input 0 mV"
echo "power_mw = $&power_mw"
let power_mw = -1000 * supply_full * volts
echo "input 37.5 mV"
echo "power_mw = $&power_mw"
.endc
.end
