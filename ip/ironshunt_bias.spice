.subckt ironshunt_bias VDD VSS IB_SENSE IB_FILTER

* pmos mirror
XMP1 VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, 0.96 V at ss cold
XMP2 VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long for vdd rejection

* nmos pair, ratio 4 in unit devices
XMN1A VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, gm/id 18
XMN1B VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2A VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2B VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2C VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2D VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2E VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2F VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2G VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XMN2H VD VN VR VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
XRS VR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=21 $ 5 kOhm for 10 uA

* The cascode gate sits on VN, so the lvt-to-nfet threshold gap sets the drain of MN2 near 0.11 V.
* This takes the supply off MN2, whose drain-induced barrier lowering would move the current 4%.
XMNC VP VN VD VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ wide for low vgs

* outputs
XMPS IB_SENSE VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of mp2
XMPF IB_FILTER VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of mp2

* start-up
XMS1A VS1 VN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 60 um in three
XMS1B VS2 VN VS1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS1C VS VN VS2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS2 VS VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the pull-up
XMS3 VP VS VN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector

* wire estimates
cwn VN VSS 15f
cwp VP VSS 20f
cwd VD VSS 10f
cws VS VSS 5f

.ends ironshunt_bias
