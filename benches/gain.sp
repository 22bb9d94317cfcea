ironshunt gain, two-point slope at both ends of the common-mode range
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* gain_vv at both ends of the range, and gain_cm_vv once at the row's common mode for the
* mismatch statistic; values cross plots only as control variables
.control
op
let common = v(cm)
set common = $&common
set first = 1
foreach level $common 0.8 1.1
  alter vcommon dc = $level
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
  let gain = (v(out) - v(ref) - ($out_low)) / (v(inp) - v(inn) - ($in_low))
  let intercept = 1000 * (($out_low) / gain - ($in_low))
  echo "common mode $level V"
  if $first = 1
    echo "gain_cm_vv = $&gain"
  else
    echo "gain_vv = $&gain"
    echo "intercept_mv = $&intercept"
  end
  set first = 0
end
.endc
.end
