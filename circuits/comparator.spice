* StrongARM comparator
.subckt comparator VIN VSS CLK INP INN OUTP OUTN XP XN

* tail switch
* 4 um gives a 1.33 ns decision at ss_cold, 5 mV, for 22 uA at tt
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 6 um x 1.1 um (6.6 um2) for an offset sigma near 3 mV
xinp XP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn XN INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled inverters
* 1 um devices keep the output nodes light, so 5 mV still regenerates within 1.5 ns at ss
xlatn_n OUTN OUTP XP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatn_p OUTP OUTN XN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_n OUTN OUTP VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatp_p OUTP OUTN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output precharge
* 4 um holds a struck output above 1.2 V (latch threshold near 0.8 V) against the
* 0.43 mA strike peak at ss. At 2 um it fell to 0.64 V at ss_cold.
xpre_outp OUTP CLK VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_outn OUTN CLK VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* internal node precharge
xpre_xp XP CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_xn XN CLK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_tail tail VSS 2f
cw_xp XP VSS 2f
cw_xn XN VSS 2f
cw_outp OUTP VSS 2f
cw_outn OUTN VSS 2f
cw_clk CLK VSS 3f
.ends comparator
