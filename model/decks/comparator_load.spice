* Comparator, trim and latch as wired in the regulator

* trim code through 1 kOhm pad drivers, code 0 unless altered
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src TRIM4 1k
rt3 t3_src TRIM3 1k
rt2 t2_src TRIM2 1k
rt1 t1_src TRIM1 1k
rt0 t0_src TRIM0 1k

* device under test
xcmp VIN 0 CLK VREFI VFB OUTP OUTN XP XN comparator
xtrim VIN 0 XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim
xlatch VIN 0 OUTN OUTP DEC DECB srlatch

* DEC net: the six proportional pass units with their drivers, the controller
* DEC pin and the wire
xdrive_p0 gate0 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n0 gate0 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit0 VOUT gate0 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate0 gate0 0 2f
xdrive_p1 gate1 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n1 gate1 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit1 VOUT gate1 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate1 gate1 0 2f
xdrive_p2 gate2 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n2 gate2 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit2 VOUT gate2 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate2 gate2 0 2f
xdrive_p3 gate3 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n3 gate3 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit3 VOUT gate3 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate3 gate3 0 2f
xdrive_p4 gate4 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n4 gate4 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit4 VOUT gate4 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate4 gate4 0 2f
xdrive_p5 gate5 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n5 gate5 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit5 VOUT gate5 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate5 gate5 0 2f
cflop DEC 0 3.3f

* Wire loads of the top level, plus the 15 fF that the pass array's own netlist
* puts on DEC, which the decision testbench leaves out
cw_clk CLK 0 10f
cw_vfb VFB 0 5f
cw_vrefi VREFI 0 5f
cw_outp OUTP 0 3f
cw_outn OUTN 0 3f
cw_dec DEC 0 20f
cw_dec_array DEC 0 15f
