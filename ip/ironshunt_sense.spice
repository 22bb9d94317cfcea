.include ip/ironshunt_dvcc_sense.spice

.subckt ironshunt_sense VDD VSS INP INN REF OUT XS XFB IBIAS

xdvcc VDD VSS INP INN REF XS XFB OUT IBIAS ironshunt_dvcc_sense

* resistor array in drawn order, with dummies at both ends. R_G at places 2 and 5 and R at
* 1, 3, 4 and 6 share one centroid.
xrd0 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ dummy
xrl0 OUT r1 VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ r quarter
xrg0 XS REF VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ r_g half
xrl1 r1 r2 VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ r quarter
xrl2 r2 r3 VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ r quarter
xrg1 XS REF VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ r_g half
xrl3 r3 REF VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ r quarter
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=42.86 $ dummy

.ends ironshunt_sense
