ironshunt return ratio of the sense x-follower loop, broken between XS and XFB
xbias vdd 0 ib_sense ib_filter ironshunt_bias
xsense vdd 0 inp inn ref out xs xfb ib_sense ironshunt_sense
xfilter vdd 0 ref out out cf drive drive ib_filter ironshunt_filter
.include benches/drive.spice
vsupply vdd 0 {vdd}
.param vcm=0.8 vs=0

* tian's probe, voltage source toward the amplifier input and current into it
vprobe xfb xs dc 0 ac 0
iprobe 0 xfb dc 0 ac 0

* REF is held stiff here. Through 50 Ohm, the current of R_G and R lifts REF, and the REF gate of
* the X/REF pair turns that into a second, positive path to X of about 0.08 T that the XFB break
* leaves closed. That path only lowers the real loop gain, so leaving it out reads on the safe side.
.control
alter rreference = 1m
set wr_singlescale
set wr_vecnames
set case = zero
foreach level 0 18.75m
  alter vplus dc = $level
  alter vminus dc = $level
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 1g
  let vre = real(v(xfb))
  let vim = imag(v(xfb))
  let ire = real(i(vprobe))
  let iim = imag(i(vprobe))
  wrdata loop_{$case}_voltage.txt vre vim ire iim
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 1g
  let vre = real(v(xfb))
  let vim = imag(v(xfb))
  let ire = real(i(vprobe))
  let iim = imag(i(vprobe))
  wrdata loop_{$case}_current.txt vre vim ire iim
  set case = full
end
.endc
.end
