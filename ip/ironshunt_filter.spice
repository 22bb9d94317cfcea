.include ip/ironshunt_dvcc_filter.spice

.subckt ironshunt_filter VDD VSS REF OUT OUTFB CF DRIVE DRIVEFB IBIAS
xdvcc VDD VSS CF REF REF OUT OUTFB CF DRIVE DRIVEFB IBIAS ironshunt_dvcc_filter

* capacitor array straight on cf
xc1 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc2 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc3 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc4 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc5 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc6 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc7 CF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit

* wire estimates
cwcf CF VSS 20f
cwout OUT VSS 20f
.ends ironshunt_filter
