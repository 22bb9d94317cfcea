ironshunt dc gain, offset and common-mode rejection
.include ip/ironshunt.spice
.include benches/drive.spice
xdut vdd 0 inp inn ref out ironshunt
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* a line through 3.75 and 33.75 mV, first at the row's common mode (gain_cm_vv and vos_mv, once
* a sample), then at both ends of the range (gain_vv and the shift for cmrr_db); values cross
* plots only as control variables
.control
op
let common = v(cm)
set common = $&common
set index = 0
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
  let offset = 1000 * (($out_low) / gain - ($in_low))
  echo "common mode $level V: gain $&gain, offset $&offset mV"
  if $index = 0
    echo "gain_cm_vv = $&gain"
    echo "vos_mv = $&offset"
  else
    echo "gain_vv = $&gain"
  end
  set offset_$index = $&offset
  let index = $index + 1
  set index = $&index
end

* a shift under 1 nV reads as 170 dB rather than dividing by zero
let cmrr_db = 20 * log10(300 / max(abs(($offset_2) - ($offset_1)), 1e-6))
echo "cmrr_db = $&cmrr_db"
.endc
.end
