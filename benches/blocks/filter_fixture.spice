vsupply vdd 0 {vdd}
vref refsrc 0 0.8
rref refsrc ref 50
ibias vdd ibias dc 10u

* sense-stage load, four 2.5 kOhm units
xr1 out r1 0 sky130_fd_pr__res_high_po w=1 l=6.53
xr2 r1 r2 0 sky130_fd_pr__res_high_po w=1 l=6.53
xr3 r2 r3 0 sky130_fd_pr__res_high_po w=1 l=6.53
xr4 r3 rl 0 sky130_fd_pr__res_high_po w=1 l=6.53
vrload rl ref 0
cnext out 0 2p
csense out 0 0.3p

* replica of the load string to read R
irep 0 rt dc 10u
xq1 rt q1 0 sky130_fd_pr__res_high_po w=1 l=6.53
xq2 q1 q2 0 sky130_fd_pr__res_high_po w=1 l=6.53
xq3 q2 q3 0 sky130_fd_pr__res_high_po w=1 l=6.53
xq4 q3 ref 0 sky130_fd_pr__res_high_po w=1 l=6.53
