vsupply vdd 0 {vdd}
vref refsrc 0 0.8
rref refsrc ref 50

* the channel's own bias, its sense output into a diode as in the sense cell
xbias vdd 0 ibspare ibias ironshunt_bias
xspare ibspare ibspare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense-stage load, four 2.5 kOhm units
xr1 out r1 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xr2 r1 r2 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xr3 r2 r3 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xr4 r3 rl 0 sky130_fd_pr__res_high_po_5p73 l=42.86
vrload rl ref 0
cnext out 0 2p

* norton source of the sense z+ output, about its output resistance and capacitance
csense out 0 0.3p
rsense out ref 20meg

* replica of the load string to read R
irep 0 rt dc 10u
xq1 rt q1 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq2 q1 q2 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq3 q2 q3 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq4 q3 ref 0 sky130_fd_pr__res_high_po_5p73 l=42.86
