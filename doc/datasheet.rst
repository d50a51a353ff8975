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
its phase lead. The controller registers DEC and moves the count of the other
sixty units by one unit per cycle toward the decision. After three low
decisions it steps up by eight units per cycle, but only while armed. It is
armed at reset and after sixteen low decisions in a row, and the first high
decision disarms it. Downward steps are always single. In regulation VOUT
therefore moves in a small limit cycle around 1.400 V.

When VOUT rises above the band at zero count, for example after a load release
with no load left, the controller turns on the discharge device, which sinks
about 1 mA until the first low decision.

The comparator precharges its internal nodes (XP, XN) as well as its outputs.
Charge that a single-event strike deposits on an output early in precharge is
cleared before the next evaluation, so only strikes in the last part of the
precharge half-period can flip a decision. A flipped decision moves the count
by one unit, and cannot arm the eight-step.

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

The comparator offset is cancelled by binary-weighted MOS capacitors that
load XP or XN, the side being chosen by TRIM[4]. You find the code once, at 27 C and
1.8 V, by a binary search on the sign of the decisions with VOUT forced through
the trip point, and hold it over temperature and supply. The offset testbench
runs exactly this search for each mismatch sample. One code step moves the
trip point by 0.83 to 1.66 mV at the input across the corners, against the
budget of about 1 mV, and the residual after trim was at most 0.95 mV over 30
samples at typical and 2.32 mV at ss_cold (signoff run of commit d794d34).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst value
     - Corner
     - View
     - Run
   * - Mean VOUT at 10 mA, typical (function_typical)
     - 1.370 to 1.430 V
     - 1.4002 V
     - tt
     - schematic
     - signoff run of commit d794d34
   * - Mean VOUT at 10 mA (mean_output)
     - 1.370 to 1.430 V
     - 1.3986 V
     - ss_hot
     - schematic
     - signoff run of commit d794d34
   * - Ripple, peak to peak (ripple)
     - at most 40 mV
     - 22.9 mV
     - ff_cold
     - schematic
     - signoff run of commit d794d34
   * - Ripple at typical (ripple_typical)
     - at most 40 mV
     - 8.56 mV
     - tt
     - schematic
     - signoff run of commit d794d34
   * - Supply current above the load (supply_current)
     - at most 200 uA
     - 54.8 uA
     - tt
     - schematic
     - signoff run of commit d794d34
   * - Start-up to within 30 mV, 10 mA (startup)
     - at most 1000 ns
     - 264.8 ns
     - ff_cold
     - schematic
     - signoff run of commit d794d34
   * - Undershoot, 1 to 5 mA in 20 ns (undershoot)
     - at most 250 mV
     - 175.5 mV
     - ss_cold
     - schematic
     - signoff run of commit d794d34
   * - Comparator decision at 5 mV overdrive (decision_time)
     - at most 2.0 ns
     - 1.326 ns
     - ss_cold
     - schematic
     - signoff run of commit d794d34
   * - Trimmed offset at typical, 30 samples (offset_trimmed_typical)
     - at most 2 mV
     - 0.952 mV
     - tt
     - schematic
     - signoff run of commit d794d34
   * - Trimmed offset, 30 samples a corner (offset_trimmed)
     - at most 5 mV
     - 2.319 mV
     - ss_cold
     - schematic
     - signoff run of commit d794d34
   * - Untrimmed offset sigma, 30 samples (offset_sigma_untrimmed)
     - reported
     - 3.91 mV
     - tt
     - schematic
     - signoff run of commit d794d34
   * - Strike window, 50 fC (strike_window)
     - at most 20 %
     - 17.5 %
     - tt, ss_hot, ff_cold
     - schematic
     - signoff run of commit d794d34
   * - VOUT excursion from a 50 fC strike (strike_excursion)
     - at most 25 mV
     - 4.56 mV
     - tt
     - schematic
     - signoff run of commit d794d34
   * - Start-up at no load (light_startup, own row)
     - at most 1000 ns
     - 717.7 ns
     - ss_hot
     - schematic
     - signoff run of commit d794d34
   * - Release from 10 mA to no load (light_release, own row)
     - at most 1000 ns
     - 587.1 ns
     - ss_hot
     - schematic
     - signoff run of commit d794d34
   * - Supply rejection, 50 mV at 2 MHz on VIN (supply_rejection, stretch)
     - at least 15 dB
     - 26.0 dB
     - ss_cold
     - schematic
     - signoff run in CI of commit b4736ce

The whole run of commit d794d34 printed wrong supply tone figures (a
measurement vector shadowed by a node of the harness). The whole CI run of
commit b4736ce ran the fixed testbench at every corner (26.0 to 31.4 dB) and
gave every other figure of the table unchanged. The model ripple row, the
controller logic rows and the flow rows are not built yet.

.. figure:: figures/regulator_tt.png

   VOUT and DEC in regulation at 10 mA, tt, schematic: the last microsecond of
   the regulator testbench (rerun of the deck of the signoff run of commit
   d794d34 by ``scripts/plot_waveforms.py``).

.. figure:: figures/startup_tt.png

   Start-up from reset at 10 mA, tt, schematic (rerun of the deck of the
   signoff sim of startup at tt, commit 3fb011f, whose circuits and testbenches
   are those of d794d34, drawn by ``scripts/plot_waveforms.py``).

Every figure above comes from ngspice on the schematics of the blocks with
junction areas and estimated wire loads (``cw_*`` capacitors). No block is
drawn yet, so there are no extracted figures, and the Python model is not built
yet. The whole-regulator rows run without a mismatch sample at
trim code 0, because the trim search at 5 mA that sets the held code is not
built yet. Figures that are not met, and parts not yet built, are listed in
``signoff/pending``.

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

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it runs
   * - ``regulator``
     - Whole regulator at 10 mA for 4.5 us, window of 3 us (mean, ripple, current above load, limit cycles)
   * - ``startup``
     - Reset release at 10 mA, settling into the 30 mV band and the start-up peak
   * - ``loadstep``
     - Four 1 to 5 mA steps with 20 ns edges at different limit-cycle phases
   * - ``strike_regulator``
     - 50 fC strikes on OUTP and OUTN at every phase of one limit-cycle period, 40 cycles apart
   * - ``supply_tone``
     - 50 mV at 2 MHz on VIN, 10 mA
   * - ``light_load``
     - Start-up at no load, then release from 10 mA to no load
   * - ``decision``
     - Comparator, trim and latch at 5 mV and 1 mV overdrive around 0.70 V
   * - ``strike_window``
     - Strike phase sweep across the precharge half-period, 5 mV overdrive
   * - ``offset``
     - Trim search at 27 C and 1.8 V, then the offset at the corner, 30 mismatch samples
