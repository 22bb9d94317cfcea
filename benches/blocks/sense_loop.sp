sense cell x-follower loop

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* the tian probe needs a stiff ref. through 50 ohm the r_g, ref, ref-gate path stays
* closed as a positive local loop of about 0.08 t, which flips the reading
ibias vddb ibias 10u
vref ref 0 0.8
vp inps 0 0.8
vn inns 0 0.8
rp inps inp 100
rn inns inn 100
cout out 0 2p
vi xfb xs dc 0 ac 1
ii 0 xfb dc 0 ac 0
xdut vdd 0 inp inn ref out xs xfb ibias ironshunt_sense

* closed loop with ref through 50 ohm, v_s to x - ref
ibias2 vddb ibias2 10u
vref2 refs2 0 0.8
rref2 refs2 ref2 50
vp2 inps2 0 0.8 ac 0.5
vn2 inns2 0 0.8 ac -0.5
rp2 inps2 inp2 100
rn2 inns2 inn2 100
cout2 out2 0 2p
xdut2 vdd 0 inp2 inn2 ref2 out2 xs2 xs2 ibias2 ironshunt_sense

.control
set wr_singlescale
set wr_vecnames
set case = zero
foreach vs 0 0.0375
  let vpa = 0.8 + $vs/2
  let vna = 0.8 - $vs/2
  alter vp dc = $&vpa
  alter vn dc = $&vna
  alter vp2 dc = $&vpa
  alter vn2 dc = $&vna
  alter vi ac = 1
  alter ii ac = 0
  ac dec 20 10 1g
  set run1 = $curplot
  let vre = real(v(xfb))
  let vim = imag(v(xfb))
  let ire = real(i(vi))
  let iim = imag(i(vi))
  wrdata loop_{$case}_voltage.txt vre vim ire iim
  alter vi ac = 0
  alter ii ac = 1
  ac dec 20 10 1g
  let vre = real(v(xfb))
  let vim = imag(v(xfb))
  let ire = real(i(vi))
  let iim = imag(i(vi))
  wrdata loop_{$case}_current.txt vre vim ire iim
  let a1 = db({$run1}.v(xdut.xdvcc.pg)/({$run1}.v(xfb)-{$run1}.v(ref)))
  let fol = db({$run1}.v(xs2)-{$run1}.v(ref2))
  meas ac folpk max fol
  meas ac folbw when fol=-3 fall=last
  let a10 = a1[0]
  let peak = folpk - fol[0]
  let bwmhz = folbw/1e6
  echo "at vs $vs V"
  echo "a1_db = $&a10"
  echo "x_peak_db = $&peak"
  echo "x_bw_mhz = $&bwmhz"
  set case = full
end
.endc
.end
