* StrongARM comparator
.subckt comparator VIN VSS CLK INP INN OUTP OUTN XP XN

* tail switch
* 4 um gives a 1.33 ns decision at ss_cold, 5 mV, for 22 uA at tt
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 8 um x 0.8 um (6.4 um2) keeps the offset sigma of the 6 um x 1.1 um first cut
* and carries a third more current. With the drawn parasitics the first cut
* missed its cycle at code -15, 1 mV, ss_cold.
xinp XP INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn XN INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
.ends comparator
