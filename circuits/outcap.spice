* Output capacitor
.subckt outcap VOUT VSS
* 330 plates of 30 um x 30 um (1.82 pF each, 600 pF in all) in ten rows of 33
xrow0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
xrow9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33

* wire loads
* Bottom-plate metal 2 to substrate, about 1% of the plate capacitance
cw_plate VOUT VSS 6p
.ends outcap
