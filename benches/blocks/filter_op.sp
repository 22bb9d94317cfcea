ironshunt_filter operating point at zero and full-scale input
.include benches/blocks/filter_fixture.spice
xdut vdd 0 ref out outfb cf drive drivefb ibias ironshunt_filter
vtieout outfb out 0
vtiedrive drivefb drive 0
iz 0 out dc 0

.control
set noaskquit
op
let r_unit = 0
echo "node_out = $&v(out)"
echo "node_cf = $&v(cf)"
echo "node_drive = $&v(drive)"
echo "node_ng = $&v(xdut.xdvcc.ng)"
echo "node_vbp = $&v(xdut.xdvcc.vbp)"
echo "node_vbn = $&v(xdut.xdvcc.vbn)"
echo "node_mir = $&v(xdut.xdvcc.mir)"
echo "node_sa1 = $&v(xdut.xdvcc.sa1)"
echo "node_sb2 = $&v(xdut.xdvcc.sb2)"
echo "node_vcp = $&v(xdut.xdvcc.vcp)"
echo "node_vcn = $&v(xdut.xdvcc.vcn)"
echo "node_zp = $&v(xdut.xdvcc.zp)"
echo "node_zq = $&v(xdut.xdvcc.zq)"
echo "node_ibias = $&v(ibias)"
let isup = -i(vsupply)*1e6
echo "supply_ua = $&isup"
show m.xdut.xdvcc.xmb0.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmbn.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmbp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmta1.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmta2.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmtb1.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmtb2.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xma1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xma2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmb1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmb2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xml1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xml2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmip.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmcp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmcn.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmin.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmpr1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpr2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmvp.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmvn.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmnr2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmnr1.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmbcn.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmcbn.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmbcp.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmcbp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmn.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnk.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmpc.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpck.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmnzdk.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmnzd.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnzmk.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmnzm.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnc.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnck.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmpzdk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpzd.msky130_fd_pr__pfet_01v8 m.xdut.xdvcc.xmpzmk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpzm.msky130_fd_pr__pfet_01v8 : id vgs vds vth vdsat gm gds
alter iz dc = 30u
op
echo "full_out = $&v(out)"
echo "full_cf = $&v(cf)"
let r_total = (v(out)-v(ref))/30u
echo "r_total = $&r_total"
let isup = -i(vsupply)*1e6
echo "supply_full_ua = $&isup"
show m.xdut.xdvcc.xmb0.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmbn.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmbp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmta1.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmta2.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmtb1.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmtb2.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xma1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xma2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmb1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmb2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xml1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xml2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmip.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmcp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmcn.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmin.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmpr1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpr2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmvp.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmvn.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmnr2.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmnr1.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmbcn.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmcbn.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmbcp.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmcbp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmn.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnk.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmpc.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpck.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmnzdk.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmnzd.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnzmk.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmnzm.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnc.msky130_fd_pr__nfet_01v8 m.xdut.xdvcc.xmnck.msky130_fd_pr__nfet_01v8_lvt m.xdut.xdvcc.xmpzdk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpzd.msky130_fd_pr__pfet_01v8 m.xdut.xdvcc.xmpzmk.msky130_fd_pr__pfet_01v8_lvt m.xdut.xdvcc.xmpzm.msky130_fd_pr__pfet_01v8 : id vgs vds vth vdsat gm gds
.endc
.end
