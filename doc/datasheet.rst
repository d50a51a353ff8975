calstep_ldo datasheet
=====================

calstep_ldo is a digital low-dropout regulator hard macro in SKY130 for the
core rail of a radiation-tolerant satellite payload processor. It takes 1.7 to
1.9 V on VIN and holds VOUT at 1.400 V for loads up to 10 mA from -40 to 125 C,
with its 600 pF output capacitor on chip. The 0.70 V reference, the 200 MHz
clock and the 5-bit trim code arrive on pins.

Operation
---------

A StrongARM comparator compares half of VOUT with the reference once per clock
cycle and evaluates while CLK is high. A NAND SR latch holds the decision (DEC)
through precharge, and two inverters inside the latch drive the DEC net. DEC
drives six pass units directly, which gives the loop its phase lead and
answers a load step within the cycle. The controller captures DEC on the
rising edge that starts the next evaluation, where DEC has settled for more
than half a cycle, and moves the count of the other fifty-eight units on the
falling edge after it, so that the units switch while the comparator
precharges. Eight capture flops share DEC, each feeding one slice of the
count logic, so that the decision reaches every register within the half
period at the slow corner. The count moves by one unit per
cycle toward the decision. After three low decisions it steps up by eight units
per cycle, but only while armed. It is armed at reset and after sixteen low
decisions in a row, and the first high decision disarms it. A first high
decision after an eight-step takes back sixteen units, the two eight-steps
that the loop applies within its latency. Other downward steps are single. In regulation VOUT
therefore moves in a small limit cycle around 1.400 V.

After sixteen high decisions in a row, at any count, the controller turns on
the discharge device, which sinks about 1 mA from VOUT until the first low
decision. A low decision sampled while the sink was on adds no unit, because
the sink alone pulled VOUT down. The first low decision therefore only turns
the sink off, and so does the next one, which was sampled before the sink went
off. This keeps the limit cycle at no load inside the 30 mV band.

The comparator precharges its internal nodes (XP, XN) as well as its outputs.
Charge that a single-event strike deposits on an output during precharge is
removed by the output precharge devices, and charge on XP or XN by the
internal ones, before the next evaluation. Only strikes that arrive late in
precharge or early in evaluation can flip a decision. A flipped decision moves
the count by one unit and cannot arm the eight-step.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.70 to 1.90 V
     - Supply of the pass array, the analog blocks and the controller
   * - VSS
     - ground
     - 0 V
     - Common ground
   * - VOUT
     - output
     - 1.400 V
     - Regulated core rail, 0 to 10 mA
   * - VREF
     - input
     - 0.70 V
     - Reference from a buffered source of 1 kOhm or less
   * - CLK
     - input
     - 200 MHz, VIN levels
     - Comparator and controller clock, 50% duty
   * - RST_N
     - input
     - VIN levels
     - Active-low reset of the controller
   * - TRIM[4:0]
     - input
     - VIN levels
     - Signed offset trim, TRIM[4] is the sign and TRIM[3:0] the magnitude

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VIN
     - 1.70 to 1.90 V
   * - Junction temperature
     - -40 to 125 C
   * - Load on VOUT
     - 0 to 10 mA
   * - VREF
     - 0.70 V from a source of 1 kOhm or less
   * - CLK
     - 200 MHz, 50 % duty, VIN levels
   * - Controller supply
     - VIN (its timing is signed off with the kit's 1.60 V slow view)

Using the trim
--------------

The comparator offset is cancelled by binary-weighted MOS capacitors that load
XP or XN, the side being chosen by TRIM[4]. You find the code once, at 27 C
and 1.8 V with 5 mA of load, by a search on the mean output, and hold it over
temperature and supply. Every whole-regulator testbench runs this search on its
own circuit before it measures at its corner, and ``make trim SEED=7`` runs a
binary search for one mismatch sample.

Without mismatch at 27 C and 1.8 V, code +1 moves the trip point by +1.60 mV
and code -1 by -1.65 mV at tt (trim curve of ``make model``, tree of commit
6cb312c). Codes -15 and +15 put it at -20.95 and +23.35 mV against zero at tt,
-18.75 and +20.75 mV at ss and -23.05 and +25.95 mV at ff, which covers
16.7 mV, 3.5 times the largest untrimmed offset sigma measured over 30 samples
(4.77 mV), at every process (trim_range in the trim block's own
configuration, CI run of commit 89b57bb). The step grows with temperature,
since it follows the input pair's I/gm, and *Model records* gives the curve at
-40, 27 and 125 C. For seed 7, ``make trim`` holds
code 1 and moves the mean output error from -2.52 to -0.13 mV (``make trim
SEED=7`` on the tree of commit 156c391).

The search brings the mean output to 1.400 V, so it also cancels the divider's
ratio error, and the comparator keeps that error as offset. The divider is
sized for it: each arm is eight res_high_po segments of 5.73 by 77.6 um, and
its error at VFB is 0.19 mV sigma (0.26 permil of the ratio over 200 mismatch
samples at tt, ``signoff sim`` of the offset testbench, tree of 2026-12-26).
The upper arm lies in an n-well tied to VOUT, so that the poly capacitance of
both arms hangs from their outer ends and the ratio holds 0.4980 above 10 MHz
(AC run of the divider alone with 5 fF on VFB). The offset testbench takes each
sample's code as the search on the mean output would find it. It aims the trip
point at the sample's own divider error less the loop's bias at 5 mA (the mean
output sits about 0.2 mV above the trip point referred to VOUT), and reports
the comparator's offset at that code, at 27 C and held at the corner. Over 200
samples the worst is 1.12 mV at tt and 2.63 mV held at ss_hot, and the
untrimmed sigma is 3.78 mV at tt (same runs).

Results
-------

The comparator, trim bank and latch are simulated from their extracted netlists
(capacitance only) in every testbench. The divider, pass array, discharge,
output capacitor and the kit's clock and logic cells are simulated from their
schematics with junction areas and estimated wire loads. The controller runs in
the loop through d_cosim with the routed design's clock to output at the slow
corner, 2.135 ns, and the loop model takes the same delay. Both keep it at
every corner. The routed controller answers in 0.704 ns at the fast corner
(flow testbench, CI run of commit 2221ccd), so the loop figures at tt and
ff_cold are pessimistic. The sign-off tool labels a figure "schematic" whenever
any block of its testbench is simulated from its schematic, as the divider,
pass array, discharge and output capacitor are, so the View column below gives
what each testbench simulates.

The calstep_ldo configuration ends SIGNOFF OPEN. Two items of the project's
own miss and stand in ``signoff/pending``: the start-up peak at 10 mA (1.635 V
at ff_cold against 1.60 V) after five recorded attempts, and the model's
ripple at ss_cold, 73 % from the transistors' (see *Loop model*). Every row of
the specification is met. The four planted faults are caught. The comparator,
trim and latch configurations each end SIGNOFF PASS.

The supply rejection depends on the held trim code. On the ss die it is
31.6 dB or more at code -1 (CI run of commit 89b57bb) but was 18.4 dB at
ss_cold at code 0 (CI run of commit 2221ccd, earlier divider). The nominal ss
die's mean output errors at codes 0 and -1 are +1.461 and -1.213 mV (CI run of
commit 89b57bb), so a die with ordinary mismatch holds code 0 as readily as -1.

.. include:: results.rst

Loop model
----------

The model in ``model/`` advances the regulator one clock cycle at a time. At
each rising edge the comparator samples VFB against VREF with its residual
offset, half its hysteresis toward the level that DEC holds and, where asked,
a seeded draw of its noise. DEC follows after the regeneration law
t(v) = t_5mV + tau ln(5 mV / v), fitted to the block runs for each DEC edge.
A decision whose comparator output would cross after CLK falls leaves the
latch as it was. The six proportional units follow DEC after their driver
delay. The controller's law, the one in ``rtl/calstep_ctrl.sv``, steps the
count at the falling edge after the capture, and the count reaches the units
2.135 ns later. Between these events VOUT obeys
C dVOUT/dt = Iu(VOUT, VIN) (n + 6 DEC) - Ileak - Idiv - Isink DIS - Iload,
integrated by midpoint steps of at most 0.5 ns.

The model testbench takes every parameter from block runs at its own corner,
through the kit header and the netlist that sign-off gives it, with the
comparator, trim and latch extracted. The noise is an estimate: ngspice has
no periodic noise analysis and its devices are silent in transient, so the
input pair is held in evaluation at its balanced point and the density from
``.noise`` is integrated over a noise bandwidth of 1/(2 t_int). This gives
261 uV rms at tt. The ripple that is compared with the transistors leaves the
noise out, as the transistor testbenches must. The model finds its trim code
on the corner's die at 27 C, 1.8 V and 5 mA, as the testbenches do, by running
the block decks a second time at those conditions. The locked agreement goal
is judged at tt, and goals of the project's own hold the same 25 % at the
other three corners (CI run of commit 89b57bb).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ripple, model
     - Ripple, transistors
     - Ripple with noise, model
     - Spare units, model
     - Spare units, transistors
   * - tt
     - 12.01 mV
     - 11.89 mV
     - 12.9 mV
     - 27.0
     - 27.0
   * - ss_cold
     - 6.90 mV
     - 3.98 mV
     - 11.0 mV
     - 8.0
     - 8.5
   * - ss_hot
     - 7.57 mV
     - 7.18 mV
     - 11.5 mV
     - 10.8
     - 11.0
   * - ff_cold
     - 19.79 mV
     - 19.43 mV
     - 21.0 mV
     - 36.3
     - 36.2

The model's ripple lies 1.1 % above the transistors' at tt, 5.5 % above them at
ss_hot and 1.8 % above them at ff_cold. At ss_cold it misses its goal. The trim
search on the transistors of the nominal ss die holds code -1, where the loop
at ss_cold settles into a two-cycle limit cycle of 3.98 mV. The model finds
code 0 on the same die and gives 6.90 mV, and at code -1 it settles into runs
of three with 9.99 mV, so it does not reproduce that cycle shape. On the
transistors the mean output errors at codes 0 and -1 are +1.461 and -1.213 mV,
close to a tie, and with the earlier divider they were +1.342 and -1.349 mV
(see the design failures). Until the trim search moved to 27 C the model
searched its code at the corner and found code -1 at ff_cold, where its ripple
was 41 % low. ``make model`` runs the records that are too long for CI on the
same model and writes *Model records*. Near 7 to 10 MHz the model passes a
supply tone almost unattenuated (-1.3 to 0.5 dB of rejection at ss_cold, tt and
ss_hot), and at ss_cold the rejection below 1 MHz is about 15 dB, because VIN
then dips to 1.65 V, below the specified range, where all 58 counted units are
on. At 2 MHz it is 29.4 dB or more. Over forty step timings the worst
undershoot of a 1 to 5 mA step in the model is 189 mV at ss_cold, against the
transistors' 185.0 mV over twelve timings. The records also compare
proportional groups of four, six and eight units at every corner. *Design
review*, *Large-signal path*, compares the candidates for full-range load steps
in the same model and gives the chosen path's figures, which are model figures
of a design not yet built.

Controller
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Mismatches against the reference model, 144 cases, 29,998 cycles
     - 0
     - CI run of commit 2221ccd
   * - Unknown output bits after reset at 25 phases, 50 lanes
     - 0
     - CI run of commit 2221ccd
   * - Cells (81 flops, 8 of them capturing DEC, 315 logic gates and inverters, 148 repair buffers, 17 clock cells)
     - 561, 6046 um2 with taps in a 140 um by 140 um die
     - CI run of commit 2221ccd
   * - Worst setup slack, slow (ss_n40C_1v60) and fast (ff_n40C_1v95) with a 5 % derate
     - 0.162 ns (slow), 1.593 ns (fast)
     - CI run of commit 2221ccd
   * - Worst hold slack
     - 0.383 ns (slow), 0.304 ns (fast)
     - CI run of commit 2221ccd
   * - Detailed-route violations
     - 0
     - CI run of commit 2221ccd
   * - Clock to EN or DIS
     - 2.135 ns (slow), 0.704 ns (fast)
     - CI run of commit 2221ccd
   * - Power at 200 MHz, typical view, DEC toggling every cycle and each register output at 0.05
     - 1523 uW
     - CI run of commit 2221ccd

The reset test checks outputs only: a register left out of reset that feeds
only a condition reads as the else branch in simulation and shows no unknown
output (shown on a copy of the controller with stepped_eight and dis_q left
out of reset, tree of 2026-12-25).

Supply current
--------------

The controller draws most of the quiescent current. Its figure comes from the
flow's power report at the typical view (1.8 V) with the activity that the
flow script states, divided by 1.8 V. It is not from a transistor run, and
the supply_current row of the specification (analog blocks above the load)
leaves it out. The analog currents come from the regulator testbench at 10 mA
and from the 100 ns before the first load step of the loadstep testbench at
1 mA, both at tt (CI run of commit 89b57bb). The current efficiency is the
load current over the VIN current.

.. list-table::
   :header-rows: 1

   * - Figure
     - At 1 mA
     - At 10 mA
     - Source
   * - Analog blocks above the load (comparator, latch, divider, drivers, sink)
     - 79 uA
     - 66 uA
     - loadstep and regulator testbenches, transistors
   * - Controller at 200 MHz
     - 846 uA
     - 846 uA
     - flow power report, 1523 uW at 1.8 V
   * - Total quiescent current
     - 925 uA
     - 912 uA
     - sum of the two above
   * - Current efficiency
     - 52 %
     - 92 %
     - load over load plus quiescent current

The controller's power does not follow the load in this estimate, because the
flow script gives every register output the same activity at any load. At
ff_cold the analog current above a 1 mA load is 148 uA (loadstep testbench).

Curves
------

.. figure:: figures/startup_tt.png

   Start-up from reset at 10 mA, tt (rerun of the startup deck of the CI run
   of commit a5d43ab, by ``scripts/plot_waveforms.py``).

.. figure:: figures/loadstep_tt.png

   Twelve load steps between 1 and 5 mA with 20 ns edges, timed over one
   period of the 1 mA limit cycle, tt (rerun of the loadstep deck of the CI
   run of commit 2221ccd). After each step sixteen low decisions re-arm the
   eight-step, which carries VOUT to about 1.57 V before the loop settles.

.. figure:: figures/regulator_tt.png

   VOUT and DEC at 10 mA and after the release to no load at 1.5 us, tt
   (rerun of the regulator deck of the CI run of commit a5d43ab).

.. figure:: figures/model_spectrum.png

   VOUT spectrum at 10 mA from the loop model with noise, 200 us at each
   corner (``make model``, tree of commit 6cb312c).

.. figure:: figures/strike_window_phases.png

   Phases of the precharge half-period in which a 50 fC strike on the output
   that should stay high gives a wrong latched decision (strike window
   testbench at each corner in ``make model``, tree of commit 6cb312c).

.. figure:: figures/model_strike_excursion.png

   VOUT excursion from one wrong decision at each cycle of the limit cycle
   (loop model, ``make model``, tree of commit 6cb312c).

.. figure:: figures/trim_yield.png

   Offset before and after trim: the 30 samples of the offset testbench at tt
   and a model population drawn from their mean and sigma, trimmed on the
   transistor trim curve (``make model``, tree of commit 6cb312c).

.. figure:: figures/model_supply_rejection.png

   Rejection of a 50 mV supply tone against frequency (loop model, ``make
   model``, tree of commit 6cb312c).

.. figure:: figures/model_load_step.png

   Undershoot of a 1 to 5 mA step at forty phases of the 1 mA limit cycle
   (loop model, ``make model``, tree of commit 6cb312c).

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Rows of its own
     - Worst value
   * - comparator
     - 339.7 um2
     - CLK to output at 5 mV, at most 2.0 ns
     - see Results
   * - trim
     - 736 um2
     - trip point at codes -15 and +15, at most -16.7 and at least +16.7 mV at 27 C and 1.8 V
     - see Results
   * - srlatch
     - 95.7 um2
     - SB to Q into the DEC load, at most 1.0 ns, and the narrowest set pulse, at most 0.5 ns
     - see Results

Each drawn block passes DRC and LVS in its own configuration (CI run of commit
2221ccd). The divider, pass array, discharge and output capacitor are not
drawn yet.

.. figure:: figures/comparator_layout.png

   Comparator layout (``scripts/plot_layout.py`` from the GDS of ``make layout``).

.. figure:: figures/trim_layout.png

   Trim bank layout.

.. figure:: figures/srlatch_layout.png

   SR latch layout with its DEC buffer.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.70 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.70 V
     - 125 C
     - high
   * - ff_cold
     - ff
     - 1.90 V
     - -40 C
     - low

Testbenches
-----------

Every whole-regulator testbench first searches the trim code at 27 C, 1.8 V and
5 mA on the corner's process and then holds it at the corner.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it runs
   * - ``regulator``
     - 10 mA from 0.5 to 1.5 us (mean, ripple, current above the load, units on, limit cycles), then the release to no load
   * - ``startup``
     - Reset release at 10 mA (settling and peak), then at no load
   * - ``loadstep``
     - Twelve 1 to 5 mA steps with 20 ns edges, timed over one period of the measured 1 mA limit cycle, each released to 1 mA 180 ns later; the current above the load at 1 mA
   * - ``strike_regulator``
     - 50 fC strikes at each decision of one limit-cycle period, 100 ps after the clock edge, on the output that stays high at that phase of the unstruck cycle
   * - ``supply_tone``
     - 50 mV at 2 MHz on VIN, 10 mA
   * - ``decision``
     - Comparator, trim and latch at 5 mV and 1 mV overdrive around 0.70 V at codes -15, 0 and +15, with the capture and hold margins
   * - ``strike_window``
     - Strike phase sweep across the precharge half-period, 5 mV overdrive, both polarities
   * - ``offset``
     - Trim search at 27 C and 1.8 V, then the offset at the corner, 30 mismatch samples
   * - ``model``
     - Block runs of the corner (offset, trim step, decision delay, noise, pass unit, output node), then the loop model at 5 and 10 mA
   * - ``logic``
     - The controller against a reference model of its law, and the reset test for unknown outputs, in Icarus
   * - ``flow``
     - The controller through the stock OpenROAD flow (sky130hd), timed at the slow and fast corners
   * - ``comparator_delay``, ``trim_range``, ``latch_delay``
     - The drawn blocks in their own configurations: the comparator alone, the trip point of the comparator, trim and latch at codes -15 and +15, and the latch alone
