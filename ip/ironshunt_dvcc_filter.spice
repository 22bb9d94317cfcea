.subckt ironshunt_dvcc_filter VDD VSS Y1 Y2 REF X XFB ZN DRIVE DRIVEFB IBIAS

* bias
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA reference
xmta1 sa1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=13.92 as=13.92 pd=96.87 ps=96.87 $ 40 uA tail
xmta2 sa2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=13.92 as=13.92 pd=96.87 ps=96.87 $ 40 uA tail
xmtb1 sb1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=13.92 as=13.92 pd=96.87 ps=96.87 $ 40 uA tail
xmtb2 sb2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=13.92 as=13.92 pd=96.87 ps=96.87 $ 40 uA tail
xmbn pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA feed
xmbp pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pmos bias diode

* input pairs
xma1 DRIVE Y1 sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ low vgs at 40 uA
xma2 mir Y2 sa2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ matched to ma1
xra sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 10k, linear to +/-0.4 V
xmb1 mir XFB sb1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ matched to ma1
xmb2 DRIVE REF sb2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45 $ matched to ma1
xrb sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 10k, linear to +/-0.4 V
xml1 mir mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=8 ad=19.575 as=19.575 pd=137.61 ps=137.61 $ 80 uA diode, low vsg
xml2 DRIVE mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=8 ad=19.575 as=19.575 pd=137.61 ps=137.61 $ mirror output

* lead at the first-stage output
xrd DRIVE dz VSS sky130_fd_pr__res_high_po w=0.35 l=14 $ 14k, flat gain above 0.9 MHz
xmcd VSS dz VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 nf=8 ad=26.1 as=26.1 pd=182.61 ps=182.61 $ 13 pF gate capacitor
cwd DRIVEFB VSS 20f $ wire estimate

* class-AB control
xmip DRIVEFB pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 16 uA for the ng pole
xmcp ng vbp DRIVEFB DRIVEFB sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ own well, no body effect
xmcn DRIVEFB vbn ng VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ floating pair
xmin ng IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=25.6 l=4 ad=7.424 as=7.424 pd=51.78 ps=51.78 $ 16 uA sink
xmpr1 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mp replica
xmpr2 vbp vbp pr1 pr1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mcp replica
xmvp vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xmvn vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA
xmnr2 vbn vbn nr1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mcn replica
xmnr1 nr1 nr1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mn replica
cwn ng VSS 10f $ wire estimate

* cascode bias
xmbcn vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 2 uA
xmcbn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, about 0.3 V above mnk
xmbcp vcp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 2 uA
xmcbp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, about 0.3 V below mpk

* x stage
xmp xp DRIVEFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87 $ 5 uA idle, 128 um2
xmpk X vcp xp VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
xmn xn ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ 5 uA idle, 128 um2
xmnk X vcn xn VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode

* z- copies
xmpc zpc DRIVEFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87 $ copy of mp
xmpck zp vcp zpc VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode
xmnzd zpa zp VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ 192 um2 for ios
xmnzdk zp vcn zpa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xmnzm zna zp VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ sinks the mp copy
xmnzmk ZN vcn zna VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xmnc znc ng VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ copy of mn
xmnck zq vcn znc VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode
xmpzd zqa zq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45 $ 384 um2 for ios
xmpzdk zq vcp zqa VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode
xmpzm zqm zq VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45 $ sources the mn copy
xmpzmk ZN vcp zqm VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode
cwp zp VSS 10f $ wire estimate
cwq zq VSS 10f $ wire estimate
.ends ironshunt_dvcc_filter
