* NAND SR latch
.subckt srlatch VIN VSS SB RB Q QB

* set side, qi = not (SB and QB)
* SB drives the lower nfet, whose source and drain both sit at VSS while SB is
* high in either state, so the comparator output sees the same load whatever
* Q holds. On the upper device the load follows Q and gave 2 mV of hysteresis.
xq_pa qi SB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_pb qi QB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_nb qi QB q_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_na q_mid SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset side, QB = not (RB and qi)
xqb_pa QB RB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_pb QB qi VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_nb QB qi qb_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_na qb_mid RB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEC buffer, qi to qn to Q
* The core drives only the first stage, so a short set pulse still flips it.
* With the DEC net on the core, a decision that reached the latch late in
* evaluation at ss_cold was lost to precharge.
* smallest stage, p to n 2:1 as in the pass-unit drivers, to keep qi light
xbuf_p qn qi VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_n qn qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* three first stages wide, for the DEC net; a wider stage gained little at ss_cold
xdrive_p Q qn VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive_n Q qn VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* dummy first stage on QB, the same load as qi so neither state is favoured
xdummy_p qb_load QB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_n qb_load QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends srlatch
