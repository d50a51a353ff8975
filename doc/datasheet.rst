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
through precharge. DEC drives four pass units directly, which gives the loop
its phase lead. The controller captures DEC on the rising edge that starts the
next evaluation, where DEC has settled for more than half a cycle, and moves
the count of the other sixty units on the falling edge after it, so that the
units switch while the comparator precharges. The count moves by one unit per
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

Using the trim
--------------

The comparator offset is cancelled by binary-weighted MOS capacitors that load
XP or XN, the side being chosen by TRIM[4]. You find the code once, at 27 C
and 1.8 V with 5 mA of load, by a search on the mean output, and hold it over
temperature and supply. Every whole-regulator testbench runs this search on its
own circuit before it measures at its corner, and ``make trim SEED=7`` runs a
binary search for one mismatch sample. On the extracted views one code step
moves the trip point by 0.6 mV at code -1 at tt (offset testbench without
mismatch), and the trip point lies at -13.1 mV at code -15 and +14.7 mV at code
+15 (ngspice runs of a copy of the offset testbench at tt without mismatch,
tree of 2026-12-25).

After the trim the offset was at most 0.50 mV over 30 samples at tt and
2.19 mV at ss_cold (CI run of commit 9d66e4b). For seed 7, ``make trim`` holds
code 3 and moves the mean output error from -7.92 to -0.86 mV.

Results
-------

The figures are from the CI run of commit 9d66e4b. Values are given for tt,
ss_cold, ss_hot and ff_cold in that order. The comparator, trim bank and latch
are simulated from their extracted netlists, the other blocks from their
schematics, and the controller runs in the loop through d_cosim. Every
whole-regulator testbench holds the trim code that it finds at 27 C, 1.8 V and
5 mA. The start-up peak at ff_cold misses its row and stands in
``signoff/pending``, with its attempts in the design failures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt / ss_cold / ss_hot / ff_cold
     - Worst
     - Corner
   * - Mean VOUT at 10 mA, typical
     - 1.370 to 1.430 V
     - 1.4003 V
     - 1.4003 V
     - tt
   * - Mean VOUT at 10 mA
     - 1.370 to 1.430 V
     - 1.4003 / 1.3992 / 1.3994 / 1.4014 V
     - 1.4014 V
     - ff_cold
   * - Ripple, peak to peak
     - at most 40 mV
     - 7.23 / 7.02 / 4.67 / 13.25 mV
     - 13.25 mV
     - ff_cold
   * - Supply current above the load
     - at most 200 uA
     - 60.8 uA (tt only)
     - 60.8 uA
     - tt
   * - Start-up to within 30 mV, 10 mA
     - at most 1000 ns
     - 151.8 / 124.6 / 121.4 / 208.4 ns
     - 208.4 ns
     - ff_cold
   * - Undershoot, 1 to 5 mA in 20 ns
     - at most 250 mV
     - 170.8 / 149.9 / 167.2 / 116.7 mV
     - 170.8 mV
     - tt
   * - Comparator decision at 5 mV, worst trim code
     - at most 2.0 ns
     - 1.542 (ss_cold) / 1.218 (ss_hot) ns
     - 1.542 ns
     - ss_cold
   * - Trimmed offset, 30 samples
     - at most 2 mV at tt, 5 mV
     - 0.50 / 2.19 / 1.51 / 1.30 mV
     - 2.19 mV
     - ss_cold
   * - Untrimmed offset sigma, 30 samples
     - reported
     - 4.72 mV (tt only)
     - 4.72 mV
     - tt
   * - Strike window, 50 fC, both polarities
     - at most 20 %
     - 17.5 / 15 / 17.5 / 17.5 %
     - 17.5 %
     - tt, ss_hot, ff_cold
   * - VOUT excursion from a 50 fC strike
     - at most 25 mV
     - 5.68 / 3.97 / 3.44 / 7.86 mV
     - 7.86 mV
     - ff_cold
   * - Supply rejection, 50 mV at 2 MHz (stretch)
     - at least 15 dB
     - 33.7 / 25.0 / 34.3 / 33.5 dB
     - 25.0 dB
     - ss_cold
   * - Start-up at no load (own row)
     - at most 1000 ns
     - 443.6 / 437.4 / 340.5 / 265.0 ns
     - 443.6 ns
     - tt
   * - Release from 10 mA to no load (own row)
     - at most 1000 ns
     - 326.9 / 396.0 / 429.3 / 255.1 ns
     - 429.3 ns
     - ss_hot
   * - Overshoot of a 5 to 1 mA release (own row)
     - at most 250 mV
     - 137.9 / 171.5 / 142.9 / 128.1 mV
     - 171.5 mV
     - ss_cold
   * - Start-up peak at 10 mA (own row, open)
     - at most 1.60 V
     - 1.508 / 1.425 / 1.432 / 1.642 V
     - 1.642 V, missed
     - ff_cold
   * - Spare counted units at 10 mA (own row)
     - at least 6
     - 28.0 / 9.3 / 11.8 / 37.1
     - 9.3
     - ss_cold
   * - Capture margin of DEC at 1 mV (own row)
     - at least 0.25 ns
     - 2.24 (ss_cold) / 2.81 (ss_hot) ns
     - 2.24 ns
     - ss_cold
   * - Hold margin of DEC at 50 mV (own row)
     - at least 0 ns
     - 1.12 / 1.54 / 1.40 / 0.91 ns
     - 0.91 ns
     - ff_cold
   * - Drawn comparator offset at code 0, no mismatch (own row)
     - -0.6 to 0.6 mV
     - 0.3 mV (tt only)
     - 0.3 mV
     - tt

The model ripple row, the controller logic rows and the flow rows are not
built yet.

.. figure:: figures/regulator_tt.png

   VOUT and DEC at 10 mA and after the release to no load at 1.5 us, tt (rerun
   of the deck of the CI run of commit 9d66e4b by ``scripts/plot_waveforms.py``).

.. figure:: figures/startup_tt.png

   Start-up from reset at 10 mA, tt (rerun of the deck of the CI run of commit
   9d66e4b by ``scripts/plot_waveforms.py``).

Layout
------

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Row of its own
     - Worst value
   * - comparator
     - 339.7 um2
     - CLK to output at 5 mV, at most 2.0 ns
     - 0.939 ns (ss_cold)
   * - trim
     - 605.7 um2
     - one trim step on XP, 0.20 to 0.43 fF
     - 0.299 to 0.320 fF
   * - srlatch
     - 44.5 um2
     - SB to Q into the DEC load, at most 1.0 ns
     - 0.342 ns (ss_cold)

Each drawn block passes DRC and LVS in its own configuration (CI run of commit
9d66e4b). The divider, pass array, discharge and output capacitor are not drawn
yet.

.. figure:: figures/comparator_layout.png

   Comparator layout (``scripts/plot_layout.py`` from the GDS of ``make layout``).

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
     - Four 1 to 5 mA steps and 5 to 1 mA releases with 20 ns edges at different limit-cycle phases
   * - ``strike_regulator``
     - 50 fC strikes at each decision of one limit-cycle period, 100 ps after the clock edge, on the output that should stay high
   * - ``supply_tone``
     - 50 mV at 2 MHz on VIN, 10 mA
   * - ``decision``
     - Comparator, trim and latch at 5 mV and 1 mV overdrive around 0.70 V at codes -15, 0 and +15, with the capture and hold margins
   * - ``strike_window``
     - Strike phase sweep across the precharge half-period, 5 mV overdrive, both polarities
   * - ``offset``
     - Trim search at 27 C and 1.8 V, then the offset at the corner, 30 mismatch samples
   * - ``comparator_delay``, ``trim_step``, ``latch_delay``
     - The drawn blocks alone (their own configurations)
