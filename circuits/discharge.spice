* Output discharge
.subckt discharge VIN VSS VOUT DIS
* driver pair
xd1p dis_a DIS VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1n dis_a DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p dis_g dis_a VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n dis_g dis_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink of about 1 mA at tt with VOUT at 1.4 V, which takes 600 pF from VIN back
* to the band in well under 1 us but moves VOUT by under 15 mV in the cycle
* before the controller releases it
xsink VOUT dis_g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_dis DIS VSS 5f
cw_gate dis_g VSS 2f
.ends discharge
