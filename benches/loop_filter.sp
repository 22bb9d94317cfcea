ironshunt return ratio of the filter x-follower loop, broken at OUTFB and at DRIVE
xbias vdd 0 ib_sense ib_filter ironshunt_bias
xsense vdd 0 inp inn ref out xs xs ib_sense ironshunt_sense
xfilter vdd 0 ref out outfb cf drive drivefb ib_filter ironshunt_filter
.include benches/drive.spice
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* the capacitor loop stays closed through the OUTFB break and flatters it, so the loop is
* also broken at the first-stage output that both paths share
voutfb outfb out dc 0 ac 0
ioutfb 0 outfb dc 0 ac 0
vdrive drivefb drive dc 0 ac 0
idrive 0 drivefb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set case = zero
foreach level 0 18.75m
  alter vplus dc = $level
  alter vminus dc = $level

  alter voutfb acmag = 1
  ac dec 40 1k 1g
  let vre = real(v(outfb))
  let vim = imag(v(outfb))
  let ire = real(i(voutfb))
  let iim = imag(i(voutfb))
  wrdata loop_outfb_{$case}_voltage.txt vre vim ire iim
  alter voutfb acmag = 0
  alter ioutfb acmag = 1
  ac dec 40 1k 1g
  let vre = real(v(outfb))
  let vim = imag(v(outfb))
  let ire = real(i(voutfb))
  let iim = imag(i(voutfb))
  wrdata loop_outfb_{$case}_current.txt vre vim ire iim
  alter ioutfb acmag = 0

  alter vdrive acmag = 1
  ac dec 40 1k 1g
  let vre = real(v(drivefb))
  let vim = imag(v(drivefb))
  let ire = real(i(vdrive))
  let iim = imag(i(vdrive))
  wrdata loop_drive_{$case}_voltage.txt vre vim ire iim
  alter vdrive acmag = 0
  alter idrive acmag = 1
  ac dec 40 1k 1g
  let vre = real(v(drivefb))
  let vim = imag(v(drivefb))
  let ire = real(i(vdrive))
  let iim = imag(i(vdrive))
  wrdata loop_drive_{$case}_current.txt vre vim ire iim
  alter idrive acmag = 0

  set case = full
end
.endc
.end
