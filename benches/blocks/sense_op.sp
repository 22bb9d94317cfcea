sense cell operating points

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias 10u
vref refs 0 0.8
rref refs ref 50
vp inps 0 0.8
vn inns 0 0.8
rp inps inp 100
rn inns inn 100
cout out 0 2p

xdut vdd 0 inp inn ref out xs xs ibias ironshunt_sense

.control
foreach vs 0 0.0375
  foreach cm 0.8 1.1
    let vpa = $cm + $vs/2
    let vna = $cm - $vs/2
    alter vp dc = $&vpa
    alter vn dc = $&vna
    op
    echo "op at vs $vs cm $cm"
    echo "nodes: ibias $&v(ibias) b0 $&v(xdut.xdvcc.b0) pb $&v(xdut.xdvcc.pb) pc $&v(xdut.xdvcc.pc) vbnc $&v(xdut.xdvcc.vbnc) vbpc $&v(xdut.xdvcc.vbpc) in $&v(xdut.xdvcc.in) nla $&v(xdut.xdvcc.nla) vbb $&v(xdut.xdvcc.vbb) vcy $&v(xdut.xdvcc.vcy) dr $&v(xdut.xdvcc.dr) dxf $&v(xdut.xdvcc.dxf) ty $&v(xdut.xdvcc.ty) tx $&v(xdut.xdvcc.tx) dy1 $&v(xdut.xdvcc.dy1) dy2 $&v(xdut.xdvcc.dy2) sd $&v(xdut.xdvcc.sd) d $&v(xdut.xdvcc.d) s1 $&v(xdut.xdvcc.s1) s2 $&v(xdut.xdvcc.s2) pg $&v(xdut.xdvcc.pg) ng $&v(xdut.xdvcc.ng) xs $&v(xs) out $&v(out)"
    show m : id vgs vds vth vdsat gm gds
  end
end
.endc
.end
