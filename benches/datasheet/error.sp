ironshunt output error over the shunt range at both ends of the common mode, for the datasheet
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* 0 to 37.5 mV in 0.75 mV steps split over the two inputs, one operating point a level
* Each op opens a plot of its own, so every result is copied into one kept plot. That plot takes
* the shunt as its scale, because wrdata silently writes nothing from a plot without one.
.control
setplot new
set sweep = $curplot
let points = 51
let shunt = vector(points) * 37.5m / (points - 1)
let output_800mv = vector(points) * 0
let output_1100mv = vector(points) * 0
setscale shunt
foreach common 800 1100
  alter vcommon dc = {$common}m
  set index = 0
  while $index < points
    let half = shunt[$index] / 2
    alter vplus dc = $&half
    alter vminus dc = $&half
    op
    set last = $curplot
    setplot $sweep
    let output_{$common}mv[$index] = {$last}.v(out) - {$last}.v(ref)
    destroy $last
    let index = $index + 1
    set index = $&index
  end
end
set wr_singlescale
set wr_vecnames
wrdata datasheet_error.txt output_800mv output_1100mv
let worst = max(vecmax(abs(output_800mv - 8 * shunt)), vecmax(abs(output_1100mv - 8 * shunt)))
let worst_error_mv = 1000 * worst / 8
echo "worst_error_mv = $&worst_error_mv"
.endc
.end
