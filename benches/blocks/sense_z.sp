sense z+ output resistance at the top of the output swing

vdd vdd 0 {vdd}
xbias vdd 0 ibias ibspare ironshunt_bias
xspare ibspare ibspare 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref refs 0 0.8
rref refs ref 50
vp inps 0 0.81875
vn inns 0 0.78125
rp inps inp 100
rn inns inn 100
vout out 0 dc 1.1 ac 1
xdut vdd 0 inp inn ref out xs xs ibias ironshunt_sense

* a copy of R at the same terminal voltages carries the current of the cell's own R, which the
* extracted cell does not name
ecopyout outcopy 0 out 0 1
ecopyref refcopy 0 ref 0 1
vmeter outcopy q0 0
xq1 q0 q1 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq2 q1 q2 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq3 q2 q3 0 sky130_fd_pr__res_high_po_5p73 l=42.86
xq4 q3 refcopy 0 sky130_fd_pr__res_high_po_5p73 l=42.86

* OUT is held at 1.1 V with full-scale input. The z+ current is what the source takes beyond
* the current of R, and R_Z is the inverse of its small-signal conductance at 1 Hz: the
* difference of two operating points 20 mV apart reads some 0.6 nA out of 64 uA, which is
* under the operating point's own tolerance and scattered the figure by 5 to 10%
.control
foreach cm 0.8 1.1
  let vpa = $cm + 0.01875
  let vna = $cm - 0.01875
  alter vp dc = $&vpa
  alter vn dc = $&vna
  op
  let iz_ua = (i(vmeter) + i(vout))*1e6
  echo "at vcm $cm V"
  echo "iz_ua = $&iz_ua"
  ac lin 1 1 1
  let yz = real(i(vmeter) + i(vout))
  let rz_mohm = -1/yz/1e6
  echo "rz_mohm = $&rz_mohm"
end
.endc
.end
