.include ip/ironshunt_dvcc_sense.spice

.subckt ironshunt_sense VDD VSS INP INN REF OUT XS XFB IBIAS

xdvcc VDD VSS INP INN REF XS XFB OUT IBIAS ironshunt_dvcc_sense

* resistor array, dummies at both ends
xrd0 VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ dummy
xrg0 XS REF VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ r_g half
xrl0 OUT r1 VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ r quarter
xrl1 r1 r2 VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ r quarter
xrg1 XS REF VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ r_g half
xrl2 r2 r3 VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ r quarter
xrl3 r3 REF VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ r quarter
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=42.86 $ dummy

* wire estimates
cwout OUT VSS 30f
cwref REF VSS 30f
cwxs XS VSS 15f

.ends ironshunt_sense
