.subckt ironshunt_dvcc_sense VDD VSS Y1 Y2 REF X XFB Z IBIAS

* bias
xmb0 b0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 10 uA reference, 4 um fingers
xmb0c IBIAS vbnc b0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sets min vds
xmbp pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, no cascode so that pb never waits on vbnc
xmpb pbs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos bias reference
xmpbc pb pc pbs VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascoded reference
xmpt vbt pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
xmtb vbt vbt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail cascode bias
xmbc pc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmcb pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ x and z p cascode bias
xmpn vbnc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
xmnb vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=6 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ x and z n cascode bias

* load cascode bias, tracks the mirror vsg
xmbl vbpc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmla nla vbpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode, sets mirror vsd
xmlb vbpc vbpc nla VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=2 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ load cascode replica

* bleed bias
xmbb vbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmbbd vbb vbb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ bleed reference

* tails
xmty ty1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=12 nf=14 ad=24.36 as=27.84 pd=172.1 ps=196.6 $ 2000 um2 for tail match
xmtyc ty vbt ty1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ holds tail over cm
xmtx tx1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=12 nf=14 ad=24.36 as=27.84 pd=172.1 ps=196.6 $ matches y tail
xmtxc tx vbt tx1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches y tail

* input pairs
xmy1 dy1 Y1 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=192.9 ps=231.48 $ 950 um2 for offset
xmy2 dy2 Y2 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=192.9 ps=231.48 $ 950 um2 for offset
xmr dr REF tx tx sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=192.9 ps=231.48 $ 950 um2 for offset
xmxf dxf XFB tx tx sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=192.9 ps=231.48 $ 950 um2 for offset

* bleed, keeps most pair current out of the mirror
xmbly dy1 vbb VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 12 uA, low gm for offset
xmblx dxf vbb VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 12 uA, low gm for offset
xmbl2 dy2 vbb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA, low-side bleed
xmbl3 dr vbb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA, low-side bleed

* pair cascodes, gates ride on the tails
xmpy vcy pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xmdy vcy vcy ty ty sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold gap sets pair vds
xmpx vcx pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xmdx vcx vcx tx tx sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold gap sets pair vds
xmcy1 pg vcy dy1 ty sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ scaled to its bled current
xmcy2 d vcy dy2 ty sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ y2 cascode
xmcr pg vcx dr tx sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ ref cascode
xmcx d vcx dxf tx sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ scaled to its bled current

* pmos mirror load, low-voltage cascode
xmsdc d vbnc sd VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches minc vds
xmsd sd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, balances the floating pair
xml1 s1 d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=3.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 720 um2 for offset
xmlc1 d vbpc s1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ load cascode
xml2 s2 d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=3.6 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ 720 um2 for offset
xmlc2 pg vbpc s2 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ load cascode

* class-ab control
xmcp ng vbp pg VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ floating pair
xmcn pg vbn ng VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating pair
xminc ng vbnc in VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps ng high ohmic
xmin in IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA out of ng
xmpr1 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.9 l=6.45 ad=4.901 as=4.901 pd=34.38 ps=34.38 $ mp replica, eleventh
xmpr2 vbp vbp pr1 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mcp replica
xmvp vbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
xmvn vbn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xmnr2 vbn vbn nr1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mcn replica
xmnr1 nr1 nr1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.64 l=6 ad=0.4756 as=0.4756 pd=3.86 ps=3.86 $ mn replica, eleventh

* x stage, 16 uA quiescent; the copy gates on pg set the dominant pole
xmp xp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=186 l=6.45 nf=6 ad=26.97 as=35.96 pd=187.7 ps=250.3 $ 1200 um2 for copy match
xmpc X pc xp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode
xmnc X vbnc xn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmn xn ng VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 108 um2 for copy offset

* z+ copy
xmpz zp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=187.2 l=6.45 nf=6 ad=27.14 as=36.19 pd=188.9 ps=251.9 $ 0.65% over mp, returns the x loop's gain loss
xmpzc Z pc zp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ cascode
xmnzc Z vbnc zn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmnz zn ng VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ copy of mn

* wire estimates
cwd d VSS 20f
cwpg pg VSS 20f
cwng ng VSS 10f
cwx X VSS 30f

.ends ironshunt_dvcc_sense
