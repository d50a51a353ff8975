* strike measurement known answer
.param vdd = 1.8
.param high_run = 2 low_run = 2 pattern = 4 cycle_stop = 10000
.param flip_p = 1 flip_n = 1 rise = 6m fall = 9m input_offset = 0

* Limit cycle of pattern clock cycles, high for the first high_run, until
* cycle_stop. The input sign changes 1 ns before each clock edge at 2.55 ns +
* c x 5 ns and DEC follows 1 ns after it. A strike on OUTP or OUTN discharges
* 50 fF through 100 kOhm. Below -0.2 V it inverts a high decision (OUTP, with
* flip_p set) or a low one (OUTN, with flip_n set), so that a strike on the
* output that falls anyway changes nothing. Each strike's charge is also
* counted on its own 50 fF, and VOUT steps by rise per OUTP strike and by
* -fall per OUTN strike.
.subckt strike_plant vin vout dec
* cycle counts half way between integers, because floor turns the rounding
* error of a node voltage into a whole cycle
binput_count input_count 0 v=floor((time - 1.55n)/5n) + 0.5
bdecision_count decision_count 0 v=floor((time - 3.55n)/5n) + 0.5
binput_phase input_phase 0 v=v(input_count) - {pattern}*floor(v(input_count)/{pattern})
bdecision_phase decision_phase 0 v=v(decision_count) - {pattern}*floor(v(decision_count)/{pattern})
bideal ideal 0 v=(v(decision_phase) < {high_run} && v(decision_count) < {cycle_stop}) ? 1 : 0

* input, VREFI - VFB = input_offset + 5 mV for a high decision and
* input_offset - 5 mV for a low one, as a trim code that moves the trip point
* gives
vrefi vrefi 0 0.7
bfb vfb 0 v=0.7 - {input_offset} - 5m*((v(input_phase) < {high_run} && v(input_count) < {cycle_stop}) ? 1 : -1)

* strike nodes and their charge counts
cp outp 0 50f
rp outp 0 100k
cn outn 0 50f
rn outn 0 100k
bcount_p count_p 0 i=v(outp)/100k
ccount_p count_p 0 50f
rcount_p count_p 0 1e15
bcount_n count_n 0 i=v(outn)/100k
ccount_n count_n 0 50f
rcount_n count_n 0 1e15
bflip flip 0 v=({flip_p} && v(outp) < -0.2 && v(ideal) > 0.5) || ({flip_n} && v(outn) < -0.2 && v(ideal) < 0.5) ? 1 : 0

* DEC and VOUT with a 4 mV triangle ripple of 20 ns
bdec dec 0 v={vdd}*(v(ideal) + v(flip) - 2*v(ideal)*v(flip))
vripple ripple 0 pulse(-2m 2m 0 10n 10n 0 20n)
bvout vout 0 v=1.4 + v(ripple) + {rise}*v(count_p) - {fall}*v(count_n)
.ends

* supply, corner probe, the harness's clock source and the plant
* The clock's corners are breakpoints of the run, as in the harness.
vsupply vin 0 {vdd}
vclock clock_src 0 pulse 0 {vdd} 2.5n 100p 100p 2.4n 5n
vclk clk 0 pulse 0 {vdd} 2.5n 100p 100p 2.4n 5n
btemp temp_probe 0 v=temper
xdut vin vout dec strike_plant

* the bench's strike sources, parked beyond the run
istrike_p xdut.outp 0 exp(0 0 1 5p 1 100p)
istrike_n xdut.outn 0 exp(0 0 1 5p 1 100p)

.control
set noaskquit
set num_threads=1
save vout dec clk xdut.vfb xdut.vrefi temp_probe vin
.endc
.end
