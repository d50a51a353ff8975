Design review
=============

The plan was reviewed before circuit work, a second set of cases was worked
through the plan later, and the first and second landings of the circuits were
reviewed against their netlists and testbenches. Each finding below names the testbench or run
that covers it. A finding whose cover is not built yet is also listed in
signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The control law taken literally (single steps, eight after three equal
       decisions in both directions) steps 1, 1, 8. Two single steps cannot
       undo the eight, so the count swings ten units for ever and ripple is
       100 to 600 mV at 10 mA.
     - serious
     - Eight-steps go up only, armed at reset and after sixteen low decisions
       in a row, disarmed by the first high decision. Downward steps are
       single.
     - ``tests/test_ctrl_law.py`` (no recurring 1, 1, 8 after start-up). The
       ripple row at every corner.
   * - 2
     - At ff_cold the triode conductance of the array and the low-corner
       capacitance form a 23 ns pole. A pure counting loop then settles into
       runs of five to seven and 83 to 116 mV of ripple.
     - serious
     - Four units follow the latched decision directly for phase lead, and the
       output capacitor is 600 pF.
     - The regulator bench at ff_cold over at least 40 limit cycles
       (``limit_cycles`` is printed).
   * - 3
     - A strike that turns one low decision high could start eight-steps in a
       settled cycle. Excursion 285 mV at tt.
     - serious
     - Arming needs sixteen low decisions, more than two settled runs of seven
       joined by one flipped decision.
     - ``tests/test_ctrl_law.py`` flips every position of settled runs of up
       to seven. The strike_regulator bench at every corner.
   * - 4
     - At ss_hot and 1 mA a 1 to 5 mA step waits twelve cycles before its
       first eight-step. Undershoot 340 to 440 mV.
     - serious
     - The proportional units and single steps carry the step.
     - The loadstep bench, four step phases in one run, at every corner.
   * - 5
     - Registering DEC on the falling edge with the count logic behind it
       needs 2.73 ns at ss_cold against a 2.5 ns half-period.
     - serious
     - Only one flop captures DEC on the falling edge, and all count logic
       runs from that flop on the rising edge. A decision later than the
       falling edge is lost, and the next decision takes its place.
     - The decision bench prints the 5 mV and 1 mV decision times. The flow
       slack rows (not built yet).
   * - 6
     - The capacitor trim step follows the input pair's I/gm, about 1.33 times
       larger at 125 C than at 27 C. With 6 mV offset sigma the worst sample
       is left at 5.5 mV.
     - serious
     - Input pair of about 6.6 um2 per device for an offset sigma of 3 mV or
       less.
     - The offset bench at every corner, 30 samples, code found at 27 C and
       1.8 V and held.
   * - 7
     - VREFI with a series resistor and no capacitor dips by a large fraction
       of a volt when the tail switch closes.
     - serious
     - A capacitor on VREFI equal to the two feedback shunts in parallel, and
       equal resistance on both inputs counting the 1 kOhm source.
     - The regulator mean output at tt with code 0. The offset and decision
       benches are fed through the divider and a 1 kOhm source.
   * - 8
     - The strike window is set by the strike charge still arriving after the
       rising edge, not by the precharge strength.
     - moderate
     - At least 12 fC of integration charge per side at 5 mV overdrive.
     - The strike_window bench at every corner.
   * - 9
     - ff_cold takes the low capacitor corner, so the unit step grows.
     - moderate
     - Loop budgets are given at the corner capacitance.
     - Every regulator bench runs with the corner's capacitor models.
   * - 10
     - The unit current spreads widely from ss to ff, which costs ripple and
       strike margin at ff_cold.
     - moderate
     - A series res_high_po per unit is the first remedy, more capacitance the
       second.
     - The regulator and strike_regulator benches at ff_cold.
   * - 11
     - Eight-steps from reset overshoot before the first high decision acts.
     - moderate
     - No row limits it. The design aims at 1.6 V or less.
     - The startup bench prints ``peak_v`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ff_cold, 1.9 V and no load, the eight-steps leave about 45 units on
       when VOUT passes 1.40 V. Single steps down take 200 ns, VOUT reaches
       VIN, and only the divider discharges 600 pF, which takes about 10 us.
     - serious
     - A discharge transistor on VOUT (block discharge) is switched on after
       sixteen high decisions at count zero and off at the first low
       decision.
     - The no-load start-up in the startup testbench and the release from
       10 mA to no load in the regulator testbench, with the project's rows
       light_startup and light_release.
       ``tests/test_ctrl_law.py`` checks the dis output.
   * - 2
     - A strike on RB during precharge can reset the SR latch directly when
       the precharge device cannot hold the struck output, and a bench that
       reads the decision only after evaluation misses it.
     - serious
     - The output precharge devices hold a struck output above the NAND
       threshold at the 0.43 mA strike peak. A phase counts as sensitive if
       DEC is wrong at the rising edge that ends the struck precharge or at
       the next rising edge, where the controller captures the decision.
     - The strike_window bench at every corner.
   * - 3
     - When DEC feeds many controller flops directly, a strike or a slow
       decision near the sampling edge can step some bits up and others down.
     - serious
     - DEC is captured on the rising edge and the count steps on the falling
       edge after it, so the integral path acts about 1.5 cycles after the
       sample. The capture is now eight flops on the same net and edge (S1
       below), which can disagree only where one flop would be metastable.
     - ``tests/test_ctrl_law.py`` applies DEC within a few ps of the rising
       edge and checks every step and the thermometer code.

Landing review
--------------

Figures in this table are from the CI run of commit 9d66e4b, with the
comparator, trim bank and latch extracted, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The controller captured DEC on the falling edge, 2.5 ns after the
       sample. CLK to DEC at half VIN on its real net took 2.31 ns at 1 mV at
       ss_cold, so the negative-edge flop's setup time was not met and close
       decisions could be lost. The decision row stopped at the comparator
       output.
     - serious
     - DEC is captured on the rising edge, where it has settled for more than
       2.5 ns, and the count, run and discharge logic steps on the falling
       edge after it. The trial's ripple gain holds at every corner: 7.2 mV
       at tt, 7.0 mV at ss_cold, 4.7 mV at ss_hot and 13.2 mV at ff_cold,
       against a worst of 22.9 mV at ff_cold and 8.6 mV at tt before. The
       worst undershoot is 170.8 mV at tt (175.5 mV at ss_cold before), and
       150.0 mV at ss_cold.
     - The decision testbench prints CLK to DEC at 5 mV and 1 mV at codes -15,
       0 and +15 (2.29 and 2.43 ns at ss_cold). The rows capture_margin
       (2.24 ns at ss_cold, at least 0.25 ns) and hold_margin use the setup
       and hold of sky130_fd_sc_hd__dfrtp_1 from the kit's Liberty.
   * - L2
     - The strike excursion testbench struck at a fixed time, measured
       against the union of every calm window, and never showed that a strike
       changed a decision.
     - moderate
     - The strikes are timed from the limit cycle measured before the first
       strike, one at each decision of one period, 100 ps after the
       comparator's own clock edge. Each strikes OUTP where the unstruck
       cycle one period earlier decided high at that phase and OUTN where it
       decided low, and a changed decision is judged against that cycle. Each
       is measured against the envelope of the unstruck cycles just before
       it. The testbench prints the number of strikes and of changed
       decisions, and no excursion when none changed. At first the strikes at
       ss_hot landed before the buffered clock edge and changed nothing, so
       that corner gave no figure.
     - strike_regulator at every corner, every strike changing its decision
       (tt: 4 of 4, 6.89 mV; ss_cold: 2 of 2, 3.65 mV; ss_hot: 4 of 4,
       3.98 mV; ff_cold: 3 of 3, 8.93 mV; CI run of commit 89b57bb).
       Known-answer cases in ``tests/test_measures.py`` cover a period of
       four and five, one polarity only, every input on one side of zero, no
       changed decision and missing waveforms.
   * - L3
     - No figure bounded overshoot, and start-up at 10 mA peaked at 1.71 V at
       ff_cold.
     - serious
     - The loadstep testbench prints the overshoot of each of its four 5 to
       1 mA releases, startup prints the peaks at 10 mA and at no load, and
       regulator the peak after the release to no load. The first high
       decision after an eight-step takes back sixteen units, the sink may
       turn on at any count after sixteen high decisions (the longest
       settled run in the regulator testbench is 3, at ss_cold), and a low decision
       sampled with the sink on adds no unit. The start-up peak stays at
       1.642 V at ff_cold after five recorded attempts and is listed as open.
     - Rows release_overshoot (171.5 mV at ss_cold) and startup_peak
       (1.642 V at ff_cold, open); the no-load peaks are printed (1.89 V at
       start-up and 1.83 V after the release at ff_cold). ``tests/test_ctrl_law.py`` checks the
       take-back, the sink at any count and the sink-sampled lows.
   * - L4
     - The pass array's headroom was not printed.
     - moderate
     - The regulator testbench prints the mean number of counted units on at
       10 mA and the spare units. Wider units (3.6 um) were tried and spoiled
       regulation at no load at ff_cold, so the units stay 3.2 um.
     - Row spare_units, at least 6 (28.0 at tt, 9.3 at ss_cold, 11.8 at
       ss_hot and 37.1 at ff_cold).
   * - L5
     - The strike window testbench struck only OUTP with VOUT low.
     - moderate
     - A second sweep strikes OUTN with VOUT 5 mV high. The testbench prints
       both windows and the worse as window_pct.
     - strike_window at every corner (15 and 17.5 % at tt, 17.5 % at
       worst). The planted
       fault ``comparator_weak_output_precharge`` widens it to 22.5 % at
       ss_cold and ss_hot.
   * - L6
     - The whole CI run took 1931 s on 8 cores and about 296 CPU-minutes in a
       clean clone.
     - serious
     - One-inverter drivers in the pass units, a relaxed charge tolerance
       in the long whole-regulator testbenches, an offset testbench that
       bisects within narrow spans, and windows sized to their figures.
     - The CI run of commit 9d66e4b took 698 s on 8 cores and 79 CPU-minutes,
       with the bench times in the README.

Model and flow review
---------------------

The loop model's block runs and the controller's flow reopened three cases of
the landing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The comparator testbenches left the pass array's own 15 fF of DEC
       wire off DEC. With it, at ss_cold, code -15 and 1 mV the comparator
       output falls 1.77 ns after CLK and the latch, which carried the whole
       DEC net, did not flip before precharge.
     - serious
     - The latch core drives an internal node and two inverters drive DEC. A
       dummy first stage loads QB equally. The decision, strike window and
       offset testbenches load DEC with the full net.
     - Row min_set_pulse of the latch configuration (0.204 ns at ss_cold,
       at most 0.5 ns; the old latch gave 0.574 ns). capture_margin at
       ss_cold.
   * - M2
     - The routed controller missed setup by 1.0 ns at the slow corner. Every
       path from the rising-edge capture of DEC to the falling-edge count
       registers held the whole count logic in half a period.
     - serious
     - The next state for either decision is formed from the falling-edge
       registers, and the captured decision only chooses between them. The
       capture flop has no reset, and the falling-edge registers are held in
       reset until the first capture. The row still misses by 0.078 ns and
       is listed as open, with its attempts in the design failures.
     - Rows flow_setup_slack, flow_hold_slack and flow_route_violations.
       The logic testbench and ``tests/test_ctrl_law.py`` show the law
       unchanged.
   * - M3
     - The regulator testbenches took 300 ps from CLK to EN in d_cosim. The
       routed controller takes 2.14 ns at the slow corner, so the counted
       units switch just before the next sample.
     - moderate
     - The harness and the loop model take the flow's slow-corner figure.
       With it the model gives 7.2 mV of ripple at tt (model testbench at tt)
       and a worst undershoot of 245 mV at ss_cold over forty step phases
       (make model), against 7.3 mV and 224 mV with 300 ps (loop model runs
       on the block parameters of an earlier make model run), all on the tree
       of 2026-12-25.
     - Every whole-regulator testbench at every corner. The load step at
       every phase in make model.

Second landing review
---------------------

The second landing was reviewed by reading its netlists, testbenches, model
and open items, and by running held-out decks on its circuits. The cases below
are answered in this version. The full-range load steps, the model's
agreement away from tt and the peak after a step (S3, S4 and S9) need a
measure of the error's size in the loop, the large-signal path, which is not
built yet. They stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The routed controller missed setup by 0.078 ns at the slow corner
       (ss_n40C_1v60, 5 % derate). One capture flop drove every register that
       waits for the decision through about 1.1 ns of buffer tree, and the
       three recorded attempts had left that fan-out alone.
     - serious
     - Eight capture flops on DEC, kept apart through synthesis, each choose
       the next state of one slice of six to ten registers. The register
       clock pins carry 0.8 ns of latency until the tree is built, so that
       placement times the EN outputs through it. The harness and the loop
       model take one clock to output from the new route, 2.135 ns.
     - Rows flow_setup_slack, flow_hold_slack and flow_route_violations:
       setup 0.162 ns (slow) and 1.593 ns (fast), hold 0.383 and 0.304 ns,
       no route violation (CI run of commit 2221ccd). The logic testbench and
       ``tests/test_ctrl_law.py`` show the law unchanged.
   * - S2
     - The undershoot row's worst timing was not searched. The testbench
       stepped at four arbitrary phases of the limit cycle, and its worst
       figure sat 8 mV under the 250 mV limit at ss_cold.
     - serious
     - The loadstep testbench steps at twelve timings spread over one period
       of the measured 1 mA limit cycle, each release serving as the
       settling time of the next step. The proportional group grew from four
       units to six, and the array stays 64 equal units. Eight units were
       tried and left the no-load cycle outside its band at ff_cold (see the
       design failures).
     - Row undershoot_margin of the project's own, at most 200 mV at every
       corner: 134.5, 185.8, 153.1 and 88.4 mV at tt, ss_cold, ss_hot and
       ff_cold (CI run of commit 2221ccd). spare_units (8.0 at ss_cold),
       ripple (20.0 mV at ff_cold) and the no-load rows hold. *Model records*
       compares groups of four, six and eight at every corner.
   * - S5
     - The trim bank reached -13.1 and +14.7 mV at codes -15 and +15 at tt,
       short of the 16.7 mV of 3.5 sigma, and the block's own row, a step
       capacitance derived from the wrong gain, could not see it.
     - serious
     - Unit capacitors of 0.42 by 0.22 um (0.506 fF a step) and a NOR and
       inverter on every plate, so that each idle plate is held by one
       device whatever the sign. The block is judged by the trip point at
       codes -15 and +15 at 27 C and 1.8 V.
     - Rows trim_range_low and trim_range_high of the trim configuration:
       -18.75 and +20.75 mV at ss, -20.95 and +23.35 mV at tt (CI run of
       commit 89b57bb). The old bank gave -13.05 and +14.75 mV at tt with the
       earlier divider and fails both. The offset rows hold
       (1.09 mV at tt, 1.85 mV at ss_hot at the code of the mean-output
       search, CI run of commit 89b57bb), and *Model records* has the trim
       curve and yield.
   * - S6
     - The strike window testbench read DEC at the falling edge that ends
       evaluation, while the controller captures at the next rising edge. At
       ss_cold a struck decision reached DEC wrong 47 ps after that falling
       edge and was not counted.
     - moderate
     - DEC is read at the rising edge that captures it.
     - Row strike_window at every corner: 17.5, 15, 17.5 and 17.5 % at tt,
       ss_cold, ss_hot and ff_cold (CI run of commit 2221ccd). Its known-answer
       tests count a decision wrong only between the falling edge and the
       capture edge, and not one that is right again at the capture edge.
   * - S7
     - The open item sim_view_label called a correct label of the sign-off
       tool a tool fault.
     - moderate
     - The item is removed. The datasheet's View column names what each
       testbench simulates.
     - The pending list that CI prints.
   * - S8
     - No document gave the controller's current, about twelve times the
       analog current above the load.
     - moderate
     - The datasheet gives the controller's current from the flow's power
       report beside the analog current, with the total quiescent current and
       the current efficiency at 1 mA and 10 mA.
     - Datasheet, *Supply current*.
   * - S10
     - At the mean-output search's code the comparator kept the divider's
       ratio error, 2.32 mV at tt.
     - serious
     - Arms of eight 5.73 um segments, the upper one in an n-well at VOUT.
     - offset_trimmed_typical, divider_ratio_error, fault
       divider_narrow_segments.
   * - S11
     - The worst supply rejection given, 31.6 dB, holds only at the ss die's
       code -1; code 0 gave 18.4 dB at ss_cold.
     - minor
     - The README and datasheet name the code of each figure.
     - README results table; datasheet, *Results*.

Large-signal path
-----------------

These are the design notes of the large-signal path, written before any
transistor work and given to the review below. The fine comparator gives the
loop only the sign of the error, so the landed controller answers a full-range
load step only through the eight-step that re-arms after sixteen low
decisions. Every figure here comes from the loop model on the block runs of
each corner of ``make model`` (tree of 2026-12-25), unless a transistor run is
named.

Model against the transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The model now finds its trim code on the corner's die at 27 C and 1.8 V, as
every whole-regulator testbench does (see the design failures, *Model ripple
41 % low at ff_cold*). Its ripple at 10 mA is then 12.02, 6.90, 4.33 and
19.47 mV at tt, ss_cold, ss_hot and ff_cold against the transistors' 11.89,
6.86, 4.31 and 20.00 mV (CI run of commit 2221ccd).

For the full-range step a held-out deck was run on the landed design at every
corner: the regulator testbench with the load at zero from reset, 10 mA from
1.2 us in 20 ns and zero again from 2.0 us in 20 ns (``signoff sim`` of a copy
of the regulator testbench, core extracted, tree of 2026-12-25). It gave an
undershoot of 550, 646, 712 and 465 mV and a release overshoot of 366, 289,
288 and 442 mV at tt, ss_cold, ss_hot and ff_cold. The model gives 366, 286,
289 and 445 mV for the release, within 1.2 %. Its undershoot at the same step
time is 611, 802, 645 and 508 mV, but the undershoot depends on where the step
falls in the no-load cycle, which lasts about 100 ns: over twenty step times
5 to 10 ns apart the model spans 545 to 672, 634 to 887, 554 to 790 and 439
to 662 mV, and each transistor figure lies inside its corner's span. The
full-step testbench must therefore take the worst of several step times, as
the 1 to 5 mA testbench does, before the 25 % agreement on the undershoot can
be judged.

Candidates
^^^^^^^^^^

Each candidate was added to the model (``LargeSignal`` in ``model/loop.py``,
the coarse law in ``model/controller.py``) and run on the same cases at every
corner by ``python3 -m model.large_signal``. The cases are the full step from
no load to 10 mA and its release, each in 20 ns, the 1 to 5 mA step at forty
times over one period of the 1 mA cycle with the highest VOUT after its
minimum, start-up from reset at 0, 0.1, 1 and 10 mA, the full step 20 to
300 ns after a release and the release 20 to 300 ns after a full step, the ripple at 10 mA and the no-load
cycle, a flipped decision of every comparator at every sample of one period of
the settled cycles at 10 mA and at no load and at each of the forty samples
after the step and after the release, and at every sample of the cycles at 0,
0.1 and 1 mA with the window at its inward end, the same flips next to every lone
decision of one window comparator, and the window comparators at +3.5 sigma
(edges outward), -3.5 sigma (inward) and split between the two. A settling
time counts from the event to the start of the last 100 ns or more within
20 mV peak to peak.

The candidates, each at the settings that served it best in sweeps of its
group size, coarse size and hold-off:

- Window with a damped coarse law. Two clocked comparators on each side on
  divider taps 60 mV below and 66 mV above 1.400 V, ANDed on the same sample,
  captured with DEC. A captured vote steps the count by 32, then no coarse
  step for three cycles, none the other way for 24, half the size at each
  reversal, and the full size again after 32 quiet cycles.
- Window with a forced group. The same window, whose vote also forces on 32
  counted units at the top of the count (low side) or forces off 32 at the
  bottom (high side) through a gate in their drivers, without the controller's
  latency. The coarse size is 16. It was also run with a pair of four times the
  area (half the offset sigma) and edges at 45 and 50 mV.
- Faster arming. No window: a coarse step of eight when a run of equal
  decisions is longer than twice the longest of the last eight runs (at least
  four), in either direction, with the same damping.
- Continuous-time droop detector. One continuous-time comparator on each
  side, edges at 60 and 66 mV, answering 3 ns after VOUT crosses. The droop
  detector forces on 24 units at the top of the count and the surge detector
  forces off every counted unit, and the controller takes both through a
  two-flop synchronizer and steps coarse by eight after two synchronized
  samples in a row. Its proportional group is four units. It was also run
  with the coarse step gated by three equal fine decisions.

.. include:: large_signal_candidates.rst

The window with the coarse law alone meets the full step with 197 to 227 mV
under, but its coarse units arrive through the controller's 1.5 cycles of
latency, about 10 ns after the sample, so it needs a coarse step of 32 units.
That step overshoots: the 1 to 5 mA step reaches 229 mV at tt, start-up from
reset peaks at 1.70 to 1.91 V with up to three coarse reversals, and a strike next to a lone
window decision gives 55 to 353 mV. Faster arming leaves the
full step at 528 to 829 mV, since it still waits for a run of decisions.

The clocked window with a forced group gives the lowest undershoot (89 to
102 mV), but a vote in space does not make it immune to strikes. Where the
offsets of the two voters of a side differ, one of them decides alone over a
band of VOUT, and a strike on the other on such a sample completes the vote
and forces 32 units for a whole cycle: 77 to 129 mV of excursion. A strike on
a voter that has legitimately fired breaks the vote for a cycle during the
step: 47 to 59 mV. The larger pair narrows the band but leaves 25 to 97 mV.

The continuous-time detector is chosen. A strike on it asserts or drops its
output only until its nodes recover, held to 1.0 ns, so the forced group moves
for about a nanosecond, and the synchronizer with two samples in a row keeps
a glitch at a capture edge out of the count. It has no vote, so no lone
decision. With the coarse step gated by three equal fine decisions, a struck
fine decision in the recovery breaks the run and delays the coarse step, which
deepens the undershoot by up to 48.4 mV at ss_cold, so the gate is not taken.

Plan
^^^^

The plan below carries the fixes of the review that follows it. The chosen
path adds two blocks and changes three:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Change
   * - droop and surge detectors (new)
     - A continuous-time comparator on each side of the window, at most
       30 uA each from VIN, self-biased, with an input pair of the fine
       comparator's area (offset sigma 4.77 mV at its input or less). The
       droop detector compares a divider tap that is 0.70 V when VOUT is
       1.340 V with VREFI and asserts WLO below it. The surge detector asserts
       WHI above 1.466 V. Each answers within 3 ns of VOUT crossing its edge at
       10 mV overdrive at the input, at every corner, with about 2 mV of
       hysteresis at VOUT. A 50 fC strike on any of its nodes, the bias node
       included, moves its output for no longer than 1.0 ns.
   * - divider
     - Taps for the two edges, with shunts in proportion, as the divider's
       row requires.
   * - passarray
     - 60 counted units and 4 on DEC. The top 24 counted units (EN[59:36])
       are on when EN or WLO is high. Every counted unit is off while WHI is
       high. Each takes one gate in its driver.
   * - calstep_ctrl
     - WLO and WHI pass two flops on the rising CLK edge. A coarse step of
       eight units up (WLO) or down (WHI) follows two synchronized samples in
       a row, and no coarse step follows in the next three cycles. The
       eight-steps from reset, the re-arm after sixteen low decisions and the
       take-back of sixteen are removed. Single steps, the sink after sixteen
       high decisions and the count's saturation at 0 and 60 stay.

The specification's "eight after three equal decisions" stays the size of the
coarse step. The step now follows the detector's two synchronized samples
rather than three equal fine decisions. Gated by three equal fine decisions as
well, a struck fine decision in the recovery breaks the run and delays the
coarse step, which deepens the undershoot by 48.4 mV at ss_cold and 39.3 mV at
ss_hot. Triggered by three equal fine decisions alone, in both directions, the
law locks into the ten-unit cycle of the first plan review. This departure from
the specification's wording is listed in signoff/pending.

The window's inner edges must clear the largest settled cycle at any load.
Referred to VOUT through its own tap, 3.5 sigma is 32.0 mV at the droop edge
and 35.0 mV at the surge edge, so the inner edges sit at 1.372 and 1.431 V.
The model's settled cycles at no load, 1, 5 and 10 mA stay within 1.387 and
1.416 V on the nominal die, and an independent model of the review puts them
within 1.3797 and 1.4243 V over 0.02 to 10 mA with 4.4 mV of fine offset at
VOUT (the trimmed 2.21 mV at VFB). That leaves about 7 mV on each side. A
struck fine decision at light load can then cross the surge edge. With the
surge detector forcing every counted unit off and no reversal lockout, that
costs at most 20.6 mV in the model (fine strikes at every sample of the 0, 0.1
and 1 mA cycles with the detectors at the inward end).

The forced group must not cross the window within the detector's delay, or the
two detectors hunt: with 24 units at ff_cold (9.6 mA) the model stays settled
at the inward offset end with delays of 3 and 3.5 ns and hunts with 108 and
113 mV of ripple at 4 and 5 ns, and 32 units hunt already at 3 ns (104 mV).
That sets the detector's 3 ns. The review's own model puts the onset at
3.5 ns, so the margin is 0.5 to 1 ns.

The model's figures of the chosen path, for the rows that the transistor work
must hold (nominal offsets; the offset ends are in the tables above):

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - No load to 10 mA in 20 ns, under (300 mV)
     - 104 mV
     - 173 mV
     - 160 mV
     - 115 mV
   * - 10 mA to no load in 20 ns, over (300 mV)
     - 96 mV
     - 105 mV
     - 92 mV
     - 100 mV
   * - 10 mA again 20 to 300 ns after a release, under (300 mV)
     - 121 mV
     - 198 mV
     - 174 mV
     - 113 mV
   * - Highest VOUT after the 1 to 5 mA step (1.50 V)
     - 1.44 V
     - 1.42 V
     - 1.43 V
     - 1.44 V
   * - Start-up peak, from reset at 0, 0.1, 1 and 10 mA (1.60 V)
     - 1.51 V
     - 1.50 V
     - 1.50 V
     - 1.52 V
   * - Within 20 mV after the full step (300 ns, no coarse reversal)
     - 105 ns, 0
     - 180 ns, 0
     - 165 ns, 0
     - 110 ns, 0
   * - Within 20 mV after start-up at 10 mA (300 ns)
     - 120 ns
     - 65 ns
     - 115 ns
     - 110 ns
   * - Within 20 mV after the release to no load (300 ns)
     - never (no-load cycle 22.6 mV)
     - 150 ns
     - 170 ns
     - never (no-load cycle 28.3 mV)
   * - Strike excursion, every comparator at every sample (25 mV)
     - 19.6 mV
     - 24.1 mV
     - 21.0 mV
     - 22.8 mV
   * - Worst 1 to 5 mA undershoot (200 mV, locked 250 mV)
     - 82.7 mV
     - 85.4 mV
     - 80.3 mV
     - 81.2 mV
   * - Ripple at 10 mA (40 mV)
     - 7.2 mV
     - 8.57 mV
     - 6.57 mV
     - 12.3 mV

With the detectors at the outward end of their offset spread the worst figures
are 192 mV under for the full step, 142 mV over for the release, 217 mV for
the step after a release and 1.55 V at start-up. The figures of this section
come from the tables above (``python3 -m model.large_signal`` on the block runs
of ``make model``, on the tree that the tables name), which were run again on
the divider of eight segments an arm. The settled envelopes, the detector delay
sweep and the strike width sweep are loop model runs on the block runs of tree
d4fc155, with the earlier divider, and were not run again.

The current above the load is the landed 65.9 uA at tt (CI run of commit
2221ccd) and 77.8 uA at ff_cold (regulator testbench, tree of 2026-12-25)
plus at most 60 uA for the two detectors, so at most 138 uA against 160 uA.
This is a budget, not a model figure.

No candidate meets the settling row after the release to no load at tt and
ff_cold. After the release the loop settles into its no-load cycle, which is
22.6 and 28.3 mV peak to peak there with any path, because one low decision at
no load turns on the proportional group and a counted unit together (at
ff_cold one unit is 0.40 mA). Smaller sinks and groups of three to six units
were tried in the model and left ff_cold at 20 to 44 mV. The row stays a goal
for the drawn pass array, where a smaller unit at the bottom of the count is
the lever. The strike excursion at ss_cold, 24.1 mV from a fine decision struck
during the full step, has 0.9 mV of margin in the model.

Review of the large-signal plan
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The plan above, before these fixes, was reviewed by one reviewer who had only
the specification and the plan. It worked by reading, hand arithmetic and a
cycle model of its own (50 ps steps, triode unit current), which came within
about 35 % of the plan's figures, and did not check the detector's circuit,
the synchronizer's failure rate, the controller's timing with the added logic,
layout or CPU time. Each fix was run in the project's model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A full step soon after a release. At ss_cold, 10 mA to no load and
       back to 10 mA 60 to 220 ns later: the release leaves coarse steps down,
       the 24-cycle reversal lockout then blocks the steps up for 120 ns and
       halving makes the first ones four units. 394 to 449 mV under in the
       reviewer's model against 233 mV for the step alone, 329 mV at ss_hot.
     - serious
     - No reversal lockout and no halving; the three-cycle hold-off stays.
       The step after a release is now 113 to 198 mV under (217 mV at the
       outward offset end), with no coarse reversal at any offset end.
     - ``back_to_back`` in ``model/large_signal.py`` (gaps of 20 to 300 ns,
       both orders) at every corner and at the outward end. The full-step
       testbench of the transistor work takes a release-then-step pair.
   * - R2
     - Start-up from reset at no load, which the plan did not run. During the
       ramp the count reaches 36 while WLO holds the top 24 units on. When
       WLO drops, WHI removes only EN[23:0], 12 units stay on, and the locked
       coarse step down lets VOUT reach 1.661 to 1.685 V at tt, ss_cold and
       ss_hot and 1.630 to 1.679 V at ff_cold.
     - serious
     - WHI forces every counted unit off, with fix R1. Start-up peaks at 1.50
       to 1.52 V over 0, 0.1, 1 and 10 mA, and 1.55 V at the outward end. The
       release overshoot fell from 99 to 198 mV to 92 to 105 mV.
     - ``startup`` in ``model/large_signal.py`` at 0, 0.1, 1 and 10 mA at
       every corner. The start-up testbench of the transistor work adds a
       no-load start-up peak.
   * - R3
     - The plan's 0.5 ns detector upset was not shown. A detector at 30 uA or
       less recovers from a held node in 0.59 to 1.9 ns by hand (10 fF at
       5 to 15 uA), and a 2 ns WLO or WHI pulse at ff_cold and 10 mA gives
       29.5 to 32.6 mV. The delay margin before hunting is under 0.5 ns, so a
       glitch filter cannot absorb it.
     - moderate
     - The detector's upset for a strike on any node, the bias node included,
       is held to 1.0 ns, and the model strikes with 1.0 ns. With every
       counted unit forced off by WHI, 1.2 ns gives 28.3 mV at ff_cold and
       1.0 ns gives 22.8 mV.
     - ``strike_glitch`` with ``DETECTOR_UPSET_NS`` in ``model/large_signal.py``.
       The transistor work sweeps a strike over every detector node at every
       corner and prints the pulse width on WLO and WHI.
   * - R4
     - The specification's law ("eight after three equal decisions") is not
       followed: a run of low fine decisions with VOUT between the detector
       edges gives only single steps.
     - moderate
     - No fix. Gating the coarse step by three equal fine decisions as well
       costs 48.4 mV of strike excursion at ss_cold, and triggering it by
       them alone locks into the ten-unit cycle of the first plan review.
       The eight-unit size is kept and the departure is written down in
       signoff/pending.
     - The ``droop_detector_three_equal`` rows of the tables above. The
       controller's testbench of the transistor work adds three equal
       decisions with WLO and WHI low and expects single steps.
   * - R5
     - The inner-edge margins were given with the fine divider ratio. Through
       each tap 3.5 sigma is 32.0 and 35.0 mV, so the inner edges are 1.372
       and 1.431 V. One struck fine decision in the no-load cycle lifts VOUT
       to 1.432 V at tt and 1.435 to 1.437 V at ff_cold, over the surge edge.
       At ff_cold the settled cycle over 0.02 to 10 mA with 4.4 mV of fine
       offset spans 1.3797 to 1.4243 V, leaving 7.8 and 6.8 mV.
     - minor
     - Margins are now stated through each tap's ratio with light loads, and
       fix R1 removes the consequence: the struck fine decision at light load
       with the detectors at the inward end costs at most 20.6 mV.
     - ``offset_corners`` (each side through its own tap) and
       ``light_load_strikes`` in ``model/large_signal.py``.
