ironshunt return ratio of the filter x-follower loop, broken at OUTFB and at DRIVE
xbias vdd 0 ib_sense ib_filter ironshunt_bias
xsense vdd 0 inp inn ref out xs xs ib_sense ironshunt_sense
xfilter vdd 0 ref out outfb cf drive drivefb ib_filter ironshunt_filter
.include benches/drive.spice
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* the capacitor loop stays closed through the OUTFB break and flatters it, so the loop is
* also broken at the first-stage output that both paths share
vbreak_outfb outfb out dc 0 ac 0
ibreak_outfb 0 outfb dc 0 ac 0
vbreak_drivefb drivefb drive dc 0 ac 0
ibreak_drivefb 0 drivefb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set case = zero
foreach level 0 18.75m
  alter vplus dc = $level
  alter vminus dc = $level
  foreach node outfb drivefb
    alter vbreak_$node acmag = 1
    ac dec 40 1k 1g
    let vre = real(v($node))
    let vim = imag(v($node))
    let ire = real(i(vbreak_$node))
    let iim = imag(i(vbreak_$node))
    wrdata loop_{$node}_{$case}_voltage.txt vre vim ire iim
    alter vbreak_$node acmag = 0
    alter ibreak_$node acmag = 1
    ac dec 40 1k 1g
    let vre = real(v($node))
    let vim = imag(v($node))
    let ire = real(i(vbreak_$node))
    let iim = imag(i(vbreak_$node))
    wrdata loop_{$node}_{$case}_current.txt vre vim ire iim
    alter ibreak_$node acmag = 0
  end
  set case = full
end
.endc
.end
