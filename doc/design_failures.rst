Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix that is now in the design or testbench.

Pass units too strong for the ripple limit
------------------------------------------

With 4 um pass units the regulator at tt held 1.400 V but showed 45.6 mV of
ripple over a 0.7 us window (``signoff sim`` of the regulator bench on a
shortened copy of the deck). The limit cycle moves VOUT by the unit current
times the run length squared over the capacitance, so the unit current sets
the ripple. The units are now 3.2 um wide. The same shortened run gave 31.8 mV
at tt and 33.8 mV at ff_cold. At ss, -40 C and 1.7 V the 64 units still carry
about 11 mA at 1.40 V. Both runs had the double clocking of the controller
described below, so their ripple figures are superseded by the results table
of the README.

Comparator decision depended on the latch state
-----------------------------------------------

SB and RB first drove the upper nfet of each NAND stack. The gate load of that
device follows the held state, so at zero input the decision followed the
previous decision, a state-dependent offset of about 1.9 mV at tt. SB and RB
now drive the lower nfet, whose source and drain sit at VSS in either state,
and the hysteresis fell below 0.5 mV.

Output precharge too weak for a strike
--------------------------------------

With 2 um output precharge devices, a 50 fC strike on OUTP during precharge
pulled it to 0.64 V at ss_cold, below the NAND threshold of the latch (about
0.8 V). The latch survived only because the pulse was short. The devices are
now 4 um, and a struck output stays at 1.23 V or more at ss.

VREFI dipped at tail switch closing
-----------------------------------

A run without the VREFI capacitor showed VREFI dipping to 0.527 V at tt when
the tail switch closed, while VFB, which has its shunt capacitors, moved a few
millivolts. With the capacitor both inputs dip by the same 7 to 8 mV.

Reset value of the decision flop taken as a high decision
---------------------------------------------------------

When RST_N rose while CLK was low, the first rising edge used the reset value
of the captured decision (0, a high decision) and disarmed the eight-step
before any real decision. Start-up then took about 16 cycles longer. A second
falling-edge flop (``dec_valid``), cleared by reset, now holds the count logic
until the first real capture.

Controller outputs wider than 32 bits hung ngspice
--------------------------------------------------

The Icarus shim of d_cosim passes at most 32 bits of a port, and ngspice hung
at the first change of a higher bit of the 60-bit ``en`` port. The cosimulation
wrapper ``calstep_ctrl_cosim`` splits ``en`` into two 30-bit ports.

Controller output events lost in the regulator
----------------------------------------------

In the no-load start-up run at ff_cold the d_cosim output node of en59 stayed
high for 1.5 us after the count had left 60, and later en45 stayed high after
the count had fallen to zero. One pass unit was left on, and VOUT sat at
1.78 V with the discharge device on. The controller RTL gave the right
thermometer code for the same decision sequence in Icarus. The cause was taken
to be lost output events, because d_cosim has no support for abandoning a
timestep, and an output event beyond an abandoned analog timestep can be
dropped. Scalar ports, a 1 ps d_cosim delay and ``irreversible=0`` did not help
(the last stopped every output). The wrapper now sends every output XORed with
a phase that toggles on each rising edge, and the harness XORs its own copy of
the phase back in XSPICE, so a lost event corrupts its bit for at most one
cycle. The double clocking described below was found afterwards and may have
been the real cause. The phase toggle is kept because it bounds the effect of
any lost event.

Decision file accepted an unknown value
---------------------------------------

The controller testbench read decisions with ``%d``, which accepted ``x`` and
took it as a high decision. Decisions are now read as text and must be exactly
0 or 1.

Measurements gave figures from missing or short waveforms
---------------------------------------------------------

The known-answer tests in ``tests/test_measures.py`` run each testbench's own
measurement text on ideal waveforms. They showed that a failed ``meas`` keeps
the previous value of its vector and that ``max``, ``min`` and ``avg`` over a
window beyond the end of a run give 0. With OUTP missing, the decision
testbench printed the delay of the previous overdrive, and with its third
clock edge beyond the run it printed ``decision_ns = 1`` from the initial
vector. The strike window testbench printed ``window_pct = 0`` without DEC or
CLK, which passes its limit. Every testbench now quits without figures when
its run ends early or a crossing or waveform is missing. The regulator
testbench also counted DEC already high at the start of its window as a limit
cycle (51 for 50). A rise now counts only when the sample before it lies in
the window.

Controller clocked twice per cycle in the regulator
---------------------------------------------------

The input bridge of the controller had separate low and high thresholds (0.35
and 0.65 of the supply). On every clock edge the bridge passed an unknown
state for about 20 ps, and Icarus takes 0 to x and x to 1 as two rising edges,
so the count logic stepped twice per cycle in every regulator testbench. With
the output phase toggle the wrapper's phase moved twice per cycle against the
harness flop's once, and every enable was inverted on alternate cycles (mean
output 1.36 V and 91 mV of ripple at tt, 0.95 V at ss_cold). The bridge now has
one threshold at half supply, and the controller cosimulation test takes its
bridge model from the harness, so the same thresholds are tested there.

Supply tone measurement read the controller's phase node
--------------------------------------------------------

The whole run of ``signoff run`` at commit d794d34 printed ``tone_in_mv``
near 1e-7 and ``rejection_db`` near -170 dB at every corner, while the same
measurement text gave the right answers on the known-answer waveforms. The
measurement kept its 2 MHz reference phase in a vector named ``phase``, and the
regulator harness has a digital node of the same name (the phase toggle of the
controller outputs). ngspice returned the event node, a 0 or 1 waveform, in
place of the vector, so the projections onto the tone were taken against a
square wave of the wrong period. A debug run of the tt deck with the
intermediate vectors printed showed the phase at 0 for t = 1.2 us. The vector is
now ``tone_phase``. The known-answer case of the supply tone testbench has a
digital node named ``phase`` as the harness has, and fails with the old name.
No other testbench defines a vector named after a node of the harness or of
its own deck (checked by listing every ``let`` name of each testbench against
the node names).

Icarus cosimulation could not run a second transient
----------------------------------------------------

The whole-regulator testbenches search the trim code at 27 C and 1.8 V, then
reset and run a second transient at the corner. With the controller compiled
by Icarus for d_cosim, the second transient after ``reset`` failed to load the
cosimulation again and the run stopped. The testbenches now use a controller
library compiled by Verilator through ngspice's ``vlnggen`` (``make rtl`` writes
``build/rtl/calstep_ctrl.so``), which restarts cleanly. The Icarus testbench of
the control law is unchanged.

Settled limit cycle with a flipped decision joined two runs
-----------------------------------------------------------

A rule that stepped down by eight at the seventeenth high decision in a row
was tried as the faster downward path. In the cycle-by-cycle loop model used
by ``tests/test_ctrl_law.py``, one flipped decision in a settled cycle joined
two runs past sixteen and started a swing of 53 cycles before the loop settled
again. The rule was dropped. The downward path is now the take-back of sixteen
units at the first high decision after an eight-step and the sink, which may
turn on at any count after sixteen high decisions.

Wider pass units spoiled regulation at no load
----------------------------------------------

Pass units 3.6 um wide were tried to keep more units spare at ss_cold. At
ff_cold with no load, one proportional kick of the four DEC-driven units then
moved VOUT by about 30 mV, the whole width of the band, and after a release
from 10 mA VOUT never stayed within 30 mV of 1.400 V (``signoff sim`` of the
regulator bench at ff_cold with 3.6 um units). The units are back at 3.2 um.

No-load limit cycle left the band after a release
-------------------------------------------------

Once DEC was captured on the rising edge, the sink went off 1.5 cycles after
the sample that saw VOUT low. The low decisions sampled with the sink still on
each added a counted unit, and those units stayed on for several cycles after
the proportional units had lifted VOUT. At no load VOUT then cycled between
1.391 and 1.431 V at tt and 1.386 and 1.447 V at ff_cold, so light_release read
10000 ns at tt (``signoff sim`` of the regulator bench at tt and ngspice runs of
the start-up netlist at no load, tree of 2026-12-25). A low decision sampled
while the sink was on now adds no unit. The first such decision turns the sink
off, and the sample after it, taken before the sink went off, is held as well.
The same runs then stayed within 1.398 to 1.407 V at tt, 1.386 to 1.418 V at
ff_cold and 1.398 to 1.403 V at ss_hot. ``tests/test_ctrl_law.py`` checks the
rule.

Start-up peak at 10 mA above 1.60 V at ff_cold
----------------------------------------------

At ff_cold the eight-steps from reset reach the top of the count before VOUT
crosses 1.40 V, where about 22 counted units are needed, and the 1.5-cycle
latency of the count lets VOUT run up to 1.642 V against the 1.60 V of the
row (1.635 V with six proportional units and 58 counted, CI run of commit
2221ccd). The peak is set within
two cycles of the crossing, so only the count at the crossing and the first
step after it move it. Five attempts are recorded:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Peak at ff_cold
     - Run
   * - First high decision after the eight-steps takes back one unit (first
       cut)
     - 1.71 V
     - CI run of commit b4736ce
   * - It takes back the last eight-step
     - 1.683 V
     - signoff sim of startup at ff_cold, commit a52e68d
   * - It takes back sixteen units, the two eight-steps within the latency
       (kept)
     - 1.642 V
     - CI run of commit 9d66e4b
   * - Four-steps from reset, eight units taken back; the count still reaches
       54 at the crossing
     - 1.681 V
     - ngspice run of the start-up netlist at 10 mA, 2026-12-25
   * - Twenty-four units taken back
     - 1.612 V, and at ss_cold, where about 50 units are needed, VOUT fell to
       1.08 V and took 800 ns to settle
     - ngspice runs of the start-up netlist at 10 mA, 2026-12-25

No rule that takes back a fixed number of units meets 1.60 V at ff_cold
without starving ss_cold, since the units needed at 10 mA range from about 23
to 52 across the corners. The design keeps sixteen, and the row stays open.

Comparator too slow at code -15 once drawn
------------------------------------------

With the drawn parasitics, the first-cut input pair (6 um by 1.1 um) missed
its cycle at trim code -15 with 1 mV of overdrive at ss_cold. The pair is now
8 um by 0.8 um, about the same area and so the same offset sigma, with a third
more current.

Drawn latch lost late decisions
-------------------------------

The extracted SR latch drops a decision that reaches it later than about
1.85 ns after CLK at ss_cold, because precharge then starts before the latch
has flipped. This is about 0.3 mV of overdrive at code 0 and 1 mV at code -15.
The decision testbench bisects the trip point on the comparator output (the
fall of OUTN in the second evaluation) rather than on DEC, so a lost late
decision does not move the trip point that the testbench reports. In the loop
a lost decision leaves the previous one in the latch, which acts as a dead
band of at most 1 mV at the input.

Regulator strikes landed before the clock edge at ss_hot
--------------------------------------------------------

The strike testbench first timed its strikes 100 ps after a fixed edge time of
2.55 ns in the cycle. At ss_hot the buffered clock reaches the comparator at
2.65 ns, so the strikes fell in precharge, were cleared, and no decision
changed, and the testbench rightly printed no excursion (``signoff sim`` of
strike_regulator at ss_hot, tree of 2026-12-25). The testbench now measures
the clock edge in its own run and times the strikes from it. It also aims each
strike at a decision at least 1 mV from the trip point, on the output that
should stay high for the input read just before it, because a decision nearer
the trip point can flip without a strike and is not counted as changed.

Stopped runs had not saved the point that met the stop
------------------------------------------------------

When a transient stops on ``stop when time > T`` and the control lines read
the waveforms, the point that met the condition may not be saved yet, so the
last saved point can lie before T. The strike testbench then read past the
end of its data and quit at ff_cold, and a measurement at the last saved
point fell out of its interval at ss_cold (``signoff sim`` of strike_regulator
at ff_cold and the CI run of commit 3a16136). The strike loop now stops 1 ns after the
end of each recovery window and reads the comparator input at the last but
one saved point. The trim search windows end on the same kind of stop and
measure up to the window end. A measurement there that falls short extends
the window as for a window with no limit cycle, and then stops the run, so
no code is taken from it.

Latch did not flip once the pass array's DEC wire was counted
-------------------------------------------------------------

The decision testbench first left out the 15 fF of DEC wire inside the pass
array. With it in, the SR latch carried the whole DEC net on its own
cross-coupled node. At ss_cold, code -15 and 1 mV of overdrive the comparator
output falls 1.77 ns after CLK, which leaves the latch about 0.73 ns before
precharge returns SB high, and DEC crossed 10 % and fell back (``signoff sim``
of decision at ss_cold, tree of 2026-12-25). The core now drives an internal
node (qi), and two inverters drive DEC from it, the first with a 1 um pfet and
a 0.5 um nfet and the second three times as wide. A copy of the first inverter
loads QB, so both cross-coupled nodes carry the same load.

The latch testbench now also bisects the narrowest SB pulse from a kit
inverter after which Q stays set, and the row ``min_set_pulse`` allows at
most 0.5 ns. The old latch gave 0.574 ns at ss_cold and the buffered one
gives 0.204 ns (``signoff sim`` of latch_delay on a copy of the old latch and
``signoff run`` of the latch configuration, tree of 2026-12-25). With the
buffered latch every case of the decision testbench latches. CLK to DEC at
1 mV is 2.62 ns at ss_cold and the capture margin 1.99 ns (``signoff sim`` of
decision at ss_cold, tree of 2026-12-25).

At code -15 and ss_cold the buffered latch keeps a decision whose comparator
output crosses half VIN up to 1.96 ns after CLK and loses one at 2.03 ns. The
old latch lost the 1 mV decision at 1.77 ns. The buffer takes 0.31 to 0.37 ns
from qi to DEC, both at half VIN (ngspice runs of the netlist of that
decision run at 0.01 to 1 mV of overdrive, with the old and the new extracted
latch). The strike window stayed at 15 % at ss_cold and 17.5 % at tt
(``signoff sim`` of strike_window at both corners, tree of 2026-12-25).

Controller setup at the slow corner
-----------------------------------

DEC is captured on the rising edge, and the count, run and discharge
registers step on the falling edge after it, so every path from the capture
flop has half a period. The stock flow's slow corner takes the kit's
sky130_fd_sc_hd ss_n40C_1v60 view, the nearest one at or below the 1.70 V
that VIN reaches at ss, with a 5 % derate. There the capture flop alone takes
about 0.9 ns from clock to output and the negative-edge count flops need
0.47 ns of setup, which leaves about 1.1 ns for the fan-out of the decision to
76 registers and the gates behind it.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst setup slack, slow corner
     - Run
   * - First cut: the whole count logic after the captured decision, DEC
       captured by a flop with reset, the first capture marked by a flag in
       every register's enable
     - -1.000 ns
     - ``signoff sim`` of flow, tree of 2026-12-25
   * - The next state for either decision is formed from the falling-edge
       registers alone and the captured decision only chooses between them.
       The capture flop has no reset, and the flag holds the falling-edge
       registers in reset until the first capture instead of gating them.
     - -0.119 ns
     - flow testbench run directly, tree of 2026-12-25
   * - The same, with a setup margin of 0.2 ns for timing repair
     - -0.127 ns
     - flow testbench run directly, tree of 2026-12-25
   * - The same, with timing repair free to resize across footprints (the
       platform holds it to matching footprints)
     - -0.078 ns
     - flow testbench run directly, tree of 2026-12-25

Marking two nets of the next state with the keep attribute, so that
synthesis could not fold the final choice back into them, left 0.05 ns at the
clock tree stage against 0.23 ns without it, and was not taken to routing. A
positive-edge flop on an inverted clock, which needs about 0.25 ns less setup
in the slow view, was mapped back to the negative-edge flop by synthesis.

None of these attempts touched the fan-out, which was the part of the path
that set the limit: one capture flop drove every register that waits for the
decision (71 with 58 counted units) through a buffer tree of about 1.1 ns.
DEC is now captured by eight flops on the same net and edge, each with the
keep attribute and each driving one slice of six to ten registers. Without
keep, synthesis merged them back into one flop. The first route of the
copies met the capture paths with about 0.15 ns to spare but missed by
0.042 ns on the en[9] output, because placement and its repair had timed the
EN outputs on an ideal clock and left that flop 45 um from its output buffer.
The constraints now give the register clock pins 0.8 ns of latency until the
tree is built, and clear it afterwards. The route then met setup by
0.112 ns at the slow corner with 56 counted units, and with 58 it meets setup
by 0.162 ns at the slow corner and 1.593 ns at the fast one, and hold by 0.383
and 0.304 ns, with no route violation (CI run of commit 2221ccd).

Controller routing stalled at a222oi_1 pins
-------------------------------------------

On the first flow runs of the controller the detailed router took eight to
nine minutes to clear met1 spacing and short violations at the pins of
abutting sky130_fd_sc_hd__a222oi_1 cells, and one run still held 36
violations when it was stopped (flow testbench runs, tree of 2026-12-25). The
cell is now kept out of synthesis, the cells are padded by two sites in
global and one in detailed placement, and the die is 140 um square, because
120 um left the padded cells unplaceable after the repair at global routing.
The route then ends with no violation in about a minute.

Eight proportional units broke the no-load band at ff_cold
-----------------------------------------------------------

The array went from four proportional units to eight (56 counted), which
took the worst 1 to 5 mA undershoot over twelve step timings from 248 mV to
146 mV at ss_cold (``signoff sim`` of loadstep at ss_cold, tree of
2026-12-25). At ff_cold, though, each low decision at no load now turns on
about 4.4 mA for a whole cycle, which lifts VOUT by about 41 mV on the
low-corner capacitor. The settled no-load cycle ran from 1.388 to 1.431 V,
outside the 1.37 to 1.43 V band, so light_startup and light_release gave no
settling time (10000 ns), and the ripple at 10 mA rose to 26.7 mV against
12.3 mV with four (``signoff sim`` of startup and regulator at ff_cold, and a
rerun of that regulator deck with VOUT written, tree of 2026-12-25). With six
proportional units and 58 counted, the same runs gave 185 mV of undershoot
at ss_cold, 19.9 mV of ripple and a no-load release settled in 262 ns at
ff_cold. The array now has six.

Load steps 300 ns apart found no limit cycle at ss_cold
-------------------------------------------------------

The first sweep of twelve step timings held 5 mA for 160 ns and looked for the
1 mA limit cycle 120 ns after each release. It stopped without figures at tt
and ss_cold ("no limit cycle at 1 mA before step 1"). After a step, sixteen
low decisions re-arm the eight-step, the count runs to the top, and after the
release it comes down one unit a cycle, which took up to 250 ns at ss_cold.
The step now waits in 20 ns stretches, up to fifteen, until the decisions
show two limit-cycle starts, and 5 mA is held for 180 ns. The steps then come
about 350 ns apart at tt and 410 to 490 ns apart at ss_cold.

Trim range short of 3.5 sigma, and a lopsided first step
--------------------------------------------------------

The trim block's own row bounded the step capacitance at 0.20 to 0.43 fF,
derived from 4.67 mV per fF on an earlier comparator. The drawn comparator
gives about 3.0 to 3.2 mV per fF at tt and 2.9 at ss, so the 0.314 fF step
moved the trip point by about 0.95 mV and codes -15 and +15 reached only -13.1
and +14.7 mV at tt, against the 16.7 mV of 3.5 times the offset sigma. The
row could not see this, because it measured capacitance and not the trip
point.

The NAND plate drivers also held an idle plate through one pfet or two,
depending on TRIM4. XP and XN couple into the plate buses during evaluation,
and the softer plates bounced more, so the sign bit alone moved the trip point
by 0.35 mV and the first steps were -0.65 and +1.00 mV. With 10 pF on every
plate in a trial run the shift vanished and both steps became 0.996 mV.

The unit is now 0.42 by 0.22 um (0.506 fF a step), and each plate has a NOR
and an inverter, so every idle plate is held by one device. The block is
judged by the trip point at codes -15 and +15. The range is -20.85 and
+23.45 mV at tt, -18.55 and +20.95 mV at ss and -22.95 and +25.95 mV at ff,
the steps at code -1 and +1 are -1.65 and +1.60 mV at tt, and codes 0 and -0
trip at the same point (``signoff sim`` of trim_range with the trim block's
own configuration and a trial deck of the same circuit at codes -1, -0, 0
and +1, tree of 2026-12-25). The old bank gives -13.05 and +14.75 mV at tt
under the same row. The remaining 7 % between the two ends comes from the
comparator, whose trip point compresses more when XP is loaded.

Strike window read before the capture edge
-------------------------------------------

The strike window testbench counted a phase as sensitive when DEC was wrong at
the rising edge that ends the struck precharge or at the falling edge that
ends the next evaluation. At ss_cold a strike on OUTP 382 ps before the rising
edge slowed the next evaluation. DEC was right at the falling edge and crossed
half VIN wrong 47 ps later, so the controller captured a wrong decision that
the testbench did not count (rerun of the strike window deck at ss_cold to
100 ns with added measures, tree of 2026-12-25). DEC is now read at the rising
edge that captures it, and the low sweep at ss_cold went from 12.5 to 15 %.

Trim curve search too narrow for the grown bank
-----------------------------------------------

The first ``make model`` after the trim bank grew stopped at the trim curve at
125 C: code -15 lay at the end of the +/-25.6 mV bisection span (make model,
tree of commit 2221ccd). The step follows the input pair's I/gm, which grows
with temperature, and the range there reaches -25.8 and +29.0 mV. The trim
curve is now bisected over +/-51.2 mV in eleven steps, which keeps the
0.05 mV resolution.

Model ripple 41 % low at ff_cold
--------------------------------

The loop model gave 11.75 mV of ripple at 10 mA at ff_cold against the
transistors' 20.00 mV, while it agreed within 1.1 % at the other three corners
(model and regulator testbenches, CI run of commit 2221ccd). The model searched
its trim code on the block parameters of the corner itself, at -40 C and
1.9 V, and found code -1. Every whole-regulator testbench finds its code at
27 C, 1.8 V and 5 mA and holds it, and at ff_cold that is code 0. One code
moves the trip point by 1.5 mV at VFB, and at ff_cold that decides the shape of
the limit cycle: on the same block parameters the model gives a two-cycle
pattern with the count held and 11.75 mV at code -1, and runs of one and two
with the count moving and 19.47 mV at code 0 (loop model runs on the block
parameters of ``signoff sim`` of the model testbench at ff_cold, tree of
2026-12-25).

The model testbench now runs its block decks a second time on the same die at
the tester's conditions. It writes a copy of the corner's header with only the
temperature and supply changed to 27 C and 1.8 V, so the process, resistor and
capacitor corners and the seed stay, searches the code on those parameters at
5 mA and holds it at the corner. The model then gives 12.02, 6.90, 4.33 and
19.47 mV at tt, ss_cold, ss_hot and ff_cold against the transistors' 11.89,
6.86, 4.31 and 20.00 mV (``signoff sim`` of the model testbench at each corner,
tree of 2026-12-25, against the CI run of commit 2221ccd), and rows of the
project's own hold the agreement within 25 % at ss_cold, ss_hot and ff_cold.
The larger disagreement at both ss corners in the model table of an earlier
datasheet (5.92 against 4.11 mV and 6.58 against 2.86 mV) belongs to a tree
with four proportional units and the small trim bank, and was not rerun. The
hazard stays: where the trip point lies near the boundary between two cycle
shapes, one trim step can move the ripple by half, so the agreement depends on
both finding the same code.

Coarse law of the model kept the sink off and its steps halved
--------------------------------------------------------------

The first runs of the large-signal candidates held VOUT near 1.83 V at no load
at ff_cold with a forced group, and their full steps at ss_cold came out worse
than the landed design (566 against 508 mV, loop model runs on the block runs
of ``signoff sim`` of the model testbench, tree of 2026-12-25). Two slips in the
model's coarse law caused this. A coarse step bypassed the landed law's
bookkeeping, so the high run that turns the sink on after sixteen high
decisions skipped the count of fifteen and the sink never came on. The law
also checked for a reversal before the quiet stretch that restores the full
size, so once start-up had ended with a step down, every later step up was
taken as a reversal and the size stayed halved (two units in place of eight).
A coarse step now runs the landed law first and only overrides the count, and
a quiet stretch restores the full size before any reversal is judged. Tests in
``tests/test_model_large_signal.py`` cover the sink after sixteen coarse
requests down and a step the other way after a quiet stretch.

Trimmed offset held the divider's ratio error
---------------------------------------------

The offset testbench bisected the trim code with VOUT set so that VFB - VREFI
was zero through the sample's own divider ratio. That is the code nearest the
comparator's own trip point, and it gave 0.73 mV at tt. A chip is trimmed by
the search on the mean output at 27 C, 1.8 V and 5 mA, which brings VOUT to
1.400 V and so cancels the divider's ratio error with the comparator trim.
The comparator is then left holding that error. With the code chosen as the
mean-output search chooses it, the trimmed offset reached 2.32 mV at tt, with
3 of 30 samples above 2 mV, and 2.37, 3.45 and 2.13 mV held at ss_cold, ss_hot
and ff_cold (``signoff sim`` of the offset testbench at each corner, tree of
commit a125f4c). The two res_high_po arms of 0.69 by 75 um gave about 1.1 mV
sigma at VFB.

Each arm is now eight segments of 5.73 by 77.6 um, 3560 um2 an arm, at the
same 35.8 kOhm. The 5.73 um width is one of the kit's standard widths of the
resistor. The trimmed offset is 1.09 mV at tt and 1.66, 1.85 and 1.51 mV held
at ss_cold, ss_hot and ff_cold over the 30 samples (CI run of commit
89b57bb). Over 200 samples the divider's error at VFB is 0.19 mV sigma
(0.26 permil of the ratio), and the trimmed offset is 1.12 mV at tt and
2.63 mV held at ss_hot (``signoff sim`` of the offset testbench, tree of
2026-12-26).

The larger arms carry about 390 fF of poly capacitance each. Over the
substrate the upper arm's share pulled the ratio to 0.415 at 30 MHz in an AC
run of the divider. The upper arm therefore lies in an n-well tied to VOUT,
so that each arm's capacitance hangs from its outer end and the two arms are
the same network seen from VFB. The ratio above 10 MHz is then 0.4980 with
5 fF on VFB, against 0.4966 before. The reference arm is four of the same
segments and its capacitor grew from 31.1 to 31.6 um, which matches VREFI's
impedance to VFB's within 0.3 % at 300 MHz and keeps the systematic offset at
0.5 mV. The kickback at a 5 mV overdrive is 8.4 mV peak to peak on VFB and
8.7 mV on VREFI at tt, against 9.2 and 9.3 mV before.

The mismatch set draws its samples in the order of the netlist's devices, so
the larger divider changed the comparator's draws as well. The untrimmed sigma
over the 30 samples fell from 4.77 to 2.81 mV. Over 200 samples it is 3.78 mV
at tt, so both 30-sample figures lie about two standard errors from it.

Regulator strikes aimed by the sign of the input
------------------------------------------------

With the divider of eight segments an arm, the trim search on the nominal ss
die at 27 C found mean output errors of +1.461 and -1.213 mV at codes 0 and -1
and held code -1. The earlier divider had given +1.342 and -1.349 mV and code
0, so the choice had turned on 7 uV. At code -1 the trip point lies about 1 mV
from zero input, and at ss_cold the loop settles into a two-cycle limit cycle
of 3.98 mV whose inputs all lie within 1 mV of zero. The strike testbench took
the sign of the input as the decision that a strike should upset and counted a
decision as changed only against an input beyond 1 mV. It therefore struck
the output that falls anyway, counted no changed decision, and gave no
excursion at ss_cold (CI run of commit df6d95a). The testbench now strikes the
output that stays high at the same phase of the unstruck cycle one period
earlier, and judges a changed decision against that cycle. Every strike then
changes its decision at every corner.

The same change of code leaves the loop model apart from the transistors at
ss_cold. The model finds code 0 on the ss die and gives 6.90 mV of ripple
there, and at code -1 it settles into runs of three with 9.99 mV, while the
transistors run the two-cycle limit cycle with 3.98 mV (loop model on the block
runs of the CI run of commit df6d95a). The project's agreement goal at ss_cold
is listed as open.
