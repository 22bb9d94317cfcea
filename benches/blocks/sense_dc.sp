sense cell dc figures

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
vref refs 0 0.8
rref refs ref 50
vp inps 0 dc 0.801875 pwl(0 0.8 1u 0.8 1.01u 0.81875)
vn inns 0 dc 0.798125 pwl(0 0.8 1u 0.8 1.01u 0.78125)
rp inps inp 100
rn inns inn 100
ix 0 xs 0
cout out 0 2p

xdut vdd 0 inp inn ref out xs xs ibias ironshunt_sense

* copies of R and R_G at the same terminal voltages carry the currents of the cell's own, which
* the extracted cell does not name
ecopyout outcopy 0 out 0 1
ecopyxs xscopy 0 xs 0 1
ecopyref refcopy 0 ref 0 1
vmeterz outcopy q0 0
xq1 q0 q1 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq2 q1 q2 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq3 q2 q3 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq4 q3 refcopy 0 sky130_fd_pr__res_high_po_5p73 l=42.86
vmeterx xscopy g0 0
xg1 g0 refcopy 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xg2 g0 refcopy 0 sky130_fd_pr__res_high_po_5p73 l=42.86

.control
set vsa = 0.00375
set vsb = 0.03375

* two-point gain and offset at each common mode
foreach cm 0.8 1.1
  let vpa = $cm + $vsa/2
  let vna = $cm - $vsa/2
  alter vp dc = $&vpa
  alter vn dc = $&vna
  op
  let t_oa = v(out)-v(ref)
  set oa = $&t_oa
  let t_xa = v(xs)-v(ref)
  set xa = $&t_xa
  let t_iza = i(vmeterz)
  set iza = $&t_iza
  let t_ixa = i(vmeterx)
  set ixa = $&t_ixa
  let vpb = $cm + $vsb/2
  let vnb = $cm - $vsb/2
  alter vp dc = $&vpb
  alter vn dc = $&vnb
  op
  let ob = v(out)-v(ref)
  let xb = v(xs)-v(ref)
  let izb = i(vmeterz)
  let ixb = i(vmeterx)
  let gain = (ob - $oa)/($vsb - $vsa)
  let vos = ($oa/gain - $vsa)*1000
  let alpha = (xb - $xa)/($vsb - $vsa)
  let beta = (izb - $iza)/(ixb - $ixa)
  let ratio = gain/(alpha*beta)
  let rg = xb/ixb
  echo "at vcm $cm V"
  echo "gain_vv = $&gain"
  echo "vos_mv = $&vos"
  echo "alpha = $&alpha"
  echo "beta = $&beta"
  echo "r_ratio = $&ratio"
  echo "rg_ohm = $&rg"
end

* r_x at the xs port, 1 uA step at zero and full scale
set cmv = 0.95
foreach vs 0 0.0375
  let vpa = $cmv + $vs/2
  let vna = $cmv - $vs/2
  alter vp dc = $&vpa
  alter vn dc = $&vna
  alter ix dc = 0
  op
  let t_xa = v(xs)-v(ref)
  set xa = $&t_xa
  let t_ida = i(vmeterx)
  set ida = $&t_ida
  alter ix dc = 1u
  op
  let dx = v(xs)-v(ref) - $xa
  let di = 1u - (i(vmeterx) - $ida)
  let rx = dx/di
  echo "at vs $vs V"
  echo "rx_ohm = $&rx"
end
alter ix dc = 0

* operating points at full scale, both ends of the common mode
foreach cm 0.8 1.1
  let vpa = $cm + 0.01875
  let vna = $cm - 0.01875
  alter vp dc = $&vpa
  alter vn dc = $&vna
  op
  echo "nodes at vcm $cm: ibias $&v(ibias) ty $&v(xdut.xdvcc.ty) tx $&v(xdut.xdvcc.tx) dy1 $&v(xdut.xdvcc.dy1) dy2 $&v(xdut.xdvcc.dy2) dr $&v(xdut.xdvcc.dr) dxf $&v(xdut.xdvcc.dxf) d $&v(xdut.xdvcc.d) s1 $&v(xdut.xdvcc.s1) s2 $&v(xdut.xdvcc.s2) pg $&v(xdut.xdvcc.pg) ng $&v(xdut.xdvcc.ng) in $&v(xdut.xdvcc.in) xp $&v(xdut.xdvcc.xp) zp $&v(xdut.xdvcc.zp) xn $&v(xdut.xdvcc.xn) zn $&v(xdut.xdvcc.zn) xs $&v(xs) out $&v(out)"
  echo "bias at vcm $cm: pb $&v(xdut.xdvcc.pb) vbt $&v(xdut.xdvcc.vbt) pc $&v(xdut.xdvcc.pc) nla $&v(xdut.xdvcc.nla) vbb $&v(xdut.xdvcc.vbb) vbnc $&v(xdut.xdvcc.vbnc) vbpc $&v(xdut.xdvcc.vbpc) vcy $&v(xdut.xdvcc.vcy) vcx $&v(xdut.xdvcc.vcx) vbp $&v(xdut.xdvcc.vbp) vbn $&v(xdut.xdvcc.vbn)"
end
show m : id vgs vds vth vdsat gm gds

* supply current from a transient, zero then full scale at vcm 0.8
alter vp dc = 0.8
alter vn dc = 0.8
tran 10n 2u
meas tran idd0 avg i(vdd) from=0.8u to=1u
meas tran idd1 avg i(vdd) from=1.8u to=2u
let idd_zero_ua = -idd0*1e6
let idd_full_ua = -idd1*1e6
echo "idd_zero_ua = $&idd_zero_ua"
echo "idd_full_ua = $&idd_full_ua"
.endc
.end
