.subckt ironshunt_dvcc_sense VDD VSS Y1 Y2 REF X XFB Z IBIAS

* bias
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA reference diode
xmbf vbf IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xmfb vbf vbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=12 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ sixth of mf
xmbx vbx IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA
xmxb vbx vbx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=39 l=11 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ 5/46 of mp
xmbc pc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmpb pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x cascode bias
xmbfc vbfc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xmfcb vbfc vbfc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold cascode bias
xmpt vbt vbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.8 l=12 ad=2.55 as=2.55 pd=18.18 ps=18.18 $ 2 uA
xmtb vbt vbt VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail cascode bias
xmpn vbnc vbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8.8 l=12 ad=2.55 as=2.55 pd=18.18 ps=18.18 $ 2 uA
xmnb vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ x n cascode bias

* tails
xmty ty1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 23 uA tail
xmtyc ty vbt ty1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ holds tail over cm
xmtx tx1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 23 uA tail
xmtxc tx vbt tx1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches y tail

* input pairs
xmy1 f2 Y1 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=195.8 ps=234.96 $ 950 um2 for offset
xmy2 f1 Y2 ty ty sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=195.8 ps=234.96 $ 950 um2 for offset
xmr f2 REF tx tx sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=195.8 ps=234.96 $ 950 um2 for offset
xmxf f1 XFB tx tx sky130_fd_pr__nfet_01v8_lvt w=190 l=5 nf=10 ad=27.55 as=33.06 pd=195.8 ps=234.96 $ 950 um2 for offset

* folded cascode
xmf1 f1 vbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=12 nf=8 ad=24.65 as=27.55 pd=178.32 ps=203.3 $ 36 uA, low gm for offset
xmf2 f2 vbf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=12 nf=8 ad=24.65 as=27.55 pd=178.32 ps=203.3 $ 36 uA, low gm for offset
xmfc1 m vbfc f1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ fold cascode
xmfc2 b vbfc f2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ fold cascode
xmmc1 m vbnc m1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror cascode
xmmc2 b vbnc m2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror cascode
xmm1 m1 m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high vov, small gate
xmm2 m2 m VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high vov, small gate

* x stage
xmp xp vbx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=11 nf=12 ad=52.2 as=60.9 pd=389.48 ps=451.38 $ 46 uA source, area for copy offset
xmpc X pc xp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode
xmnc X vbnc xn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmn xn b VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=6 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ signal device, 16 to 46 uA

* z+ copy
xmpz zp vbx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=360 l=11 nf=12 ad=52.2 as=60.9 pd=389.48 ps=451.38 $ copy of mp
xmpzc Z pc zp VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide cascode
xmnzc Z vbnc zn VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xmnz zn b VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=6 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of mn

* compensation
xcb b VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ dominant pole, 60 deg at ss_cold

* wire estimates
cwf1 f1 VSS 20f
cwf2 f2 VSS 20f
cwm m VSS 10f
cwb b VSS 20f
cwx X VSS 30f

.ends ironshunt_dvcc_sense
