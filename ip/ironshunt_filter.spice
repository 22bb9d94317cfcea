.include ip/ironshunt_dvcc_filter.spice

.subckt ironshunt_filter VDD VSS REF OUT OUTFB CF DRIVE DRIVEFB IBIAS
xdvcc VDD VSS CF REF REF OUT OUTFB CF DRIVE DRIVEFB IBIAS ironshunt_dvcc_filter

* capacitor array behind its lead resistor
xrs CF cm VSS sky130_fd_pr__res_high_po w=1 l=15 $ 5k, damps the follower lag
xc1 cm VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc2 cm VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc3 cm VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit
xc4 cm VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ unit

* wire estimates
cwcf CF VSS 20f
cwcm cm VSS 15f
cwout OUT VSS 20f
.ends ironshunt_filter
