.subckt ironshunt_dvcc_filter VDD VSS Y1 Y2 REF X XFB ZN DRIVE DRIVEFB IBIAS

* bias
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA reference
xmbn pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA feed
xmbp pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pmos bias diode

* tails
xmta1 sa1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=6 ad=13.92 as=16.24 pd=111.48 ps=130.06 $ 60 uA tail
xmta2 sa2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=6 ad=13.92 as=16.24 pd=111.48 ps=130.06 $ 60 uA tail
xmtb1 sb1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=6 ad=13.92 as=16.24 pd=111.48 ps=130.06 $ 60 uA tail
xmtb2 sb2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=6 ad=13.92 as=16.24 pd=111.48 ps=130.06 $ 60 uA tail

* degenerated input pairs, 60 uA through 6.7k holds them linear to 0.4 V
xma1 DRIVE Y1 sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ small drain on drive
xma2 mir Y2 sa2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ matched to ma1
xra sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.4 $ 6.7k degeneration
xmb1 mir XFB sb1 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ matched to ma1
xmb2 DRIVE REF sb2 VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ matched to ma1
xrb sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.69 l=13.4 $ 6.7k degeneration
xml1 mir mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ 120 uA diode
xml2 DRIVE mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=8.7 pd=51.48 ps=64.35 $ mirror output

* indirect compensation from x into the low-impedance source of the y1 device, whose drain is drive
xcc X sa1 sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ about 6 pF, sets the second pole at the fast corner
cwd DRIVEFB VSS 20f $ wire estimate

* class-ab control
xmip DRIVEFB pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=2 ad=20.88 as=41.76 pd=145.16 ps=290.32 $ 45 uA, keeps the ng pole above 60 MHz
xmcp ng vbp DRIVEFB DRIVEFB sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ own well, no body effect
xmcn DRIVEFB vbn ng VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm near mcp so that ng follows drive
xmin ng IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=2 nf=2 ad=10.44 as=20.88 pd=73.16 ps=146.32 $ 45 uA sink
xmpr1 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mp replica, a quarter
xmpr2 vbp vbp pr1 pr1 sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ mcp replica
xmvq nv pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 2 uA
xmvd nv nv VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own diode, kept off nr1 where vbn coupled into vbp
xmvp vbp nv VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA, sparse for a low vdsat
xmvn vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 2 uA
xmnr2 vbn vbn nr1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=3.78 ps=3.78 $ mcn replica
xmnr1 nr1 nr1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mn replica, a quarter
cwn ng VSS 10f $ wire estimate

* cascode bias, shared by the x stage, the copies and the z- mirrors
xmbcn vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 2 uA
xmcbn vcn vcn vcs VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of mnk
xrcbn vcs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 0.25 V across, sets the vds of mn
xmbcp vcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 2 uA
xrcbp VDD vcr VSS sky130_fd_pr__res_high_po w=0.35 l=125 $ 0.23 V across at tt, sets the vsd of the z- mirror
xrcs vcz vcp VSS sky130_fd_pr__res_high_po w=0.35 l=13 $ 25 to 35 mV more vsd for mp than for the z- mirror
xmcbp vcz vcz vcr VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.5 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ replica of the pmos cascodes

* x stage
xmp xp DRIVEFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 9 uA idle, 40 um2
xmpk X vcp xp VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ cascode, wide for a low vdsat hot
xmn xn ng VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=42.9 ps=85.8 $ 9 uA idle, 40 um2
xmnk X vcn xn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* z- copy of mp, inverted by a degenerated nmos mirror
xmpc zpc DRIVEFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of mp
xmpck zp vcp zpc VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ copy of mpk
xmnzdk zp vcn zpa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xmnzd zpa zp zpr VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=5.8 pd=36.64 ps=45.8 $ diode, 32 um2, low vdsat
xrnzd zpr VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.04 $ 7.9k, cuts the mirror mismatch; 1.41 um wide for its own match, 0.035 mV of offset sigma
xmnzmk ZN vcn zna VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xmnzm zna zp znr VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=5.8 pd=36.64 ps=45.8 $ sinks the mp copy
xrnzm znr VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.04 $ matched to rnzd

* z- copy of mn, inverted by a degenerated pmos mirror
xmnc znc ng VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=42.9 ps=85.8 $ copy of mn
xmnck zq vcn znc VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of mnk
xmpzdk zq vcz zqa VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ cascode, on vcz
xmpzd zqa zq zqr VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.63 $ diode, 40 um2, low vdsat
xrpzd VDD zqr VSS sky130_fd_pr__res_high_po_1p41 l=33.04 $ 7.9k, cuts the mirror mismatch; 1.41 um wide for its own match, 0.035 mV of offset sigma
xmpzmk ZN vcz zqm VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ cascode, on vcz
xmpzm zqm zq zqs VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.63 $ sources the mn copy
xrpzm VDD zqs VSS sky130_fd_pr__res_high_po_1p41 l=33.04 $ matched to rpzd
cwp zp VSS 10f $ wire estimate
cwq zq VSS 10f $ wire estimate
.ends ironshunt_dvcc_filter
