* Feedback divider and reference filter
.subckt divider VOUT VREF VSS VFB VREFI

* 2:1 divider, 35.8 kOhm each at tt, 19.6 uA at 1.40 V
xrtop VOUT VFB VSS sky130_fd_pr__res_high_po w=0.69 l=75
xrbot VFB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=75

* shunts hold the ratio above the resistor corner
xctop VOUT VFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbot VFB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reference arm
* 16.9 kOhm plus the 1 kOhm source matches the 17.9 kOhm that VFB sees at tt
xrref VREF VREFI VSS sky130_fd_pr__res_high_po w=0.69 l=34.8
* Equal to both shunts in parallel, so kickback from the input pair stays common
* mode. Without it VREFI fell 173 mV at each tail switch closing at tt, while
* VFB moved 8 mV.
xcref VREFI VSS sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.1

* wire loads
cw_vfb VFB VSS 3f
cw_vrefi VREFI VSS 3f
.ends divider
