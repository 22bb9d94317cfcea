.subckt ironshunt_dvcc_sense VDD VSS Y1 Y2 REF X XFB Z IBIAS

* bias
xmb0 b0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 nf=15 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 10 uA reference, low density for a low tail vdsat
xmb0c IBIAS vbnc b0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets min vds, regular vt so that its own vds holds when hot
xmbp pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA, no cascode so that pb never waits on vbnc
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos bias reference
xmpt vbt pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
xmtb vbt vbt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail cascode bias
xmpn vbnc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
xmnb vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=6 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ x and z n cascode bias

* x and z+ pmos cascode bias. The z+ stack shares VDD - V(OUT) between mp and its cascode, 0.52 V
* at 1.62 V, where an even split suits every corner; at 1.98 V mp takes part of the extra room,
* which keeps f_c flat at full scale when hot. r_c and r_v divide the supply, so mp gets a sixth
* of VDD (0.27 V at 1.62 V) plus five sixths of the gate-source gap between the regular-vt xmb0
* and the lvt xmbc, which r_g turns into the current that xmcb needs. Both terms are ratios or a
* threshold gap, so they hold over process and temperature.
xmbc pc IBIAS pcg VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ denser than xmb0, so that the gap does not grow when hot
xrg pcg VSS VSS sky130_fd_pr__res_high_po_0p35 l=42.86 $ r_g, one unit, about 1.5 uA
xmcb pc pc pcs VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mpc replica
xrc VDD pcs VSS sky130_fd_pr__res_high_po_0p35 l=42.86 $ r_c, one unit
xrv0 pcs pv1 VSS sky130_fd_pr__res_high_po_0p35 l=42.86 $ r_v, five units
xrv1 pv1 pv2 VSS sky130_fd_pr__res_high_po_0p35 l=42.86
xrv2 pv2 pv3 VSS sky130_fd_pr__res_high_po_0p35 l=42.86
xrv3 pv3 pv4 VSS sky130_fd_pr__res_high_po_0p35 l=42.86
xrv4 pv4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=42.86

* load cascode bias, tracks the mirror vsg
xmbl vbpc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA
xmla nla vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ triode, sets mirror vsd
xmlb vbpc vbpc nla VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ load cascode replica, low density so that the mirror vsd shrinks when hot

* bleed bias
xmbb vbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA
xmbbd vbb vbb VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ bleed reference, wide so that vbb leaves xmbb its vds at ss, -20 c

* tails
xmty ty1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=504 l=6 nf=14 ad=73.08 as=83.52 pd=508.06 ps=580.64 $ 3000 um2 for tail match, 70 uA for g1
xmtyc ty vbt ty1 VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9 $ holds tail over cm, wide for a low vdsat
xmtx tx1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=504 l=6 nf=14 ad=73.08 as=83.52 pd=508.06 ps=580.64 $ matches y tail
xmtxc tx vbt tx1 VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=8 ad=34.8 as=43.5 pd=242.32 ps=302.9 $ matches y tail

* input pairs
xmy1 dy1 Y1 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=8 ad=27.55 as=34.4375 pd=192.32 ps=240.4 $ 950 um2 for offset
xmy2 dy2 Y2 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=8 ad=27.55 as=34.4375 pd=192.32 ps=240.4 $ 950 um2 for offset
xmr dr REF tx tx sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=8 ad=27.55 as=34.4375 pd=192.32 ps=240.4 $ 950 um2 for offset
xmxf dxf XFB tx tx sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=8 ad=27.55 as=34.4375 pd=192.32 ps=240.4 $ 950 um2 for offset

* bleed, keeps most pair current out of the mirror. Each bleed is cascoded, because the Y drains
* ride the common mode and the two bleeds' output conductances differ with their currents, so
* without cascodes the common mode would move their difference and with it the offset
xmbly bly vbb VDD VDD sky130_fd_pr__pfet_01v8 w=126 l=15 nf=6 ad=18.27 as=24.36 pd=127.74 ps=170.32 $ 28 uA at tt, low gm for offset
xmblx blx vbb VDD VDD sky130_fd_pr__pfet_01v8 w=126 l=15 nf=6 ad=18.27 as=24.36 pd=127.74 ps=170.32 $ 28 uA at tt, low gm for offset
xmbl2 bl2 vbb VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=15 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74 $ 16 uA at tt, low-side bleed
xmbl3 bl3 vbb VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=15 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.74 $ 16 uA at tt, low-side bleed
xmcly dy1 vbc bly VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ bleed cascode, wide for a low vdsat at 1.62 v and 1.1 v cm
xmclx dxf vbc blx VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ matches xmcly
xmcl2 dy2 vbc bl2 VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ bleed cascode, same density as xmcly
xmcl3 dr vbc bl3 VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74 $ matches xmcl2

* bleed cascode bias: each bleed gets about the drop of r_q as its vsd. The IBIAS mirror current
* times r_q rises from ss_cold to ff_hot as the bleed's vdsat does, which leaves the bleeds 0.31
* to 0.46 V against a vdsat of 0.23 to 0.37 V
xmbq vbc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=4 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ about 3 uA at tt
xmqb vbc vbc qa VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of the bleed cascodes
xrq0 VDD q1 VSS sky130_fd_pr__res_high_po_0p35 l=42.86 $ r_q, three units like the other bias resistors
xrq1 q1 q2 VSS sky130_fd_pr__res_high_po_0p35 l=42.86
xrq2 q2 qa VSS sky130_fd_pr__res_high_po_0p35 l=42.86

* pair cascodes, gates ride on the tails
xmpy vcy pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xmdy vcy vcy ty ty sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overdrive gap sets pair vds, grows with vdsat when hot
xmpx vcx pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xmdx vcx vcx tx tx sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overdrive gap sets pair vds, grows with vdsat when hot
xmcy1 pg vcy dy1 ty sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ wide for a low vdsat at cm 1.1 v
xmcy2 d vcy dy2 ty sky130_fd_pr__nfet_01v8_lvt w=96 l=2 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ y2 cascode, wide for a low vgs, so that the y2 drain sits near the y1 drain and both pairs keep alike gds over common mode
xmcr pg vcx dr tx sky130_fd_pr__nfet_01v8_lvt w=96 l=2 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ ref cascode, matches xmcy2
xmcx d vcx dxf tx sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ matches xmcy1

* pmos mirror load, low-voltage cascode
xmsdc d vbnc sd VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches minc vds
xmsd sd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 uA, balances the floating pair
xml1 s1 d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=3.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 720 um2 for offset
xmlc1 d vbpc s1 VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ load cascode, wide for a low vsg
xml2 s2 d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=3.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 720 um2 for offset
xmlc2 pg vbpc s2 VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ load cascode, wide for a low vsg

* class-ab control
xmcp ng vbp pg VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ floating pair, wide for a low vsg
xmcn pg vbn ng VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pair
xminc ng vbnc in VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps ng high ohmic
xmin in IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 uA out of ng
xmpr1 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4.55 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mp replica, eleventh
xmpr2 vbp vbp pr1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mcp replica
xmvp vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 uA
xmvn vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xmnr2 vbn vbn nr1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mcn replica
xmnr1 nr1 nr1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.27 l=12 ad=0.9483 as=0.9483 pd=7.12 ps=7.12 $ mn replica, eleventh

* compensation
xcpn0 pg ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.3 pf in four, ng follows pg above the floating-pair pole
xcpn1 pg ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ the kit's largest mim unit
xcpn2 pg ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpn3 pg ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz0 pg pgz0 VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ 5 kohm with xmcc, lead zero near 3.5 mhz
xrz1 pgz0 pgc VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ lead zero
xmcc VDD pgc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=250 l=5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ gate capacitor, 10.6 pf, sets the x loop margin and the channel's f_c

* x stage, 16 uA quiescent
xmp xp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=264 l=4.55 nf=6 ad=38.28 as=51.04 pd=265.74 ps=354.32 $ 1200 um2 for copy match
xmpc X pc xp VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=10 ad=58 as=69.6 pd=402.9 ps=483.48 $ cascode
xmnc X vbnc xn VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ cascode
xmn xn ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=12 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ 432 um2 for copy offset, lvt so that pg - ng stays above two vdsat

* z+ copy
xmpz zp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=264 l=4.55 nf=6 ad=38.28 as=51.04 pd=265.74 ps=354.32 $ copy of mp
xmpzc Z pc zp VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=10 ad=58 as=69.6 pd=402.9 ps=483.48 $ cascode
xmnzc Z vbnc zn VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ cascode
xmnz zn ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=12 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ copy of mn

.ends ironshunt_dvcc_sense
