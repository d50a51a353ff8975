Crossings of the operating ranges
=================================

calstep_ldo must work from 1.7 to 1.9 V on VIN, from -40 to 125 C and at every
process corner. The sign-off runs four locked corners, which pair each process
with its usual supply, temperature and passives: tt at 1.8 V and 27 C, ss at
1.7 V at -40 C and at 125 C with resistors and capacitors high, and ff at 1.9 V
and -40 C with them low. A circuit can be slowest or weakest at a combination
that none of these corners holds, such as a slow process at the high supply or
a skewed process. These combinations are called crossings. Before you take the
corners as closed, you run the shortest testbench of each block once at every
crossing.

The crossings are held in ``benches/crossings.toml``. It is a configuration of
kind models, so that it can have corners of its own, and CI does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - ss_1v9_cold
     - ss
     - 1.9 V
     - -40 C
     - high
   * - ff_1v7_hot
     - ff
     - 1.7 V
     - 125 C
     - low
   * - sf_cold
     - sf
     - 1.7 V
     - -40 C
     - typical
   * - sf_hot
     - sf
     - 1.7 V
     - 125 C
     - typical
   * - fs_cold
     - fs
     - 1.7 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.7 V
     - 125 C
     - typical
   * - ss_passives_low
     - ss
     - 1.7 V
     - 125 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - -40 C
     - high

Note that in the kit's continuous models fs is the corner of the slowest nMOS
and sf that of the slowest pMOS. At fs the threshold of nfet_01v8_lvt is raised
by 27 mV and its mobility lowered by 5 %, against 19 mV and 3 % at ss, while
the pMOS is made faster. At sf it is the other way round, and the pMOS mobility
is lowered by 10 % against 5 % at ss.

Running the crossings
---------------------

You run one testbench at one crossing at a time, for example::

   signoff sim benches/crossings.toml decision --corner fs_cold -j 1 --out build/crossings/decision_fs_cold

The comparator, the trim bank and the SR latch are simulated from their
extracted layouts (capacitance only, from ``make layout``). The divider and
the kit's standard cells (clock buffers, load inverters, the NAND latch of the
comparator testbench) are simulated from their schematics. The block
configurations (kind analog) extract the kit's cells too. At ss_cold that made
the comparator decision 0.939 ns instead of 0.923 ns and the latch delay
0.342 ns instead of 0.330 ns (signoff sim of comparator_delay and latch_delay
at ss_cold with each block's own configuration, and with a copy of the
crossings configuration that adds ss_cold, tree of 2026-12-25). The
offset testbench was run with four mismatch samples and seed 7 (samples 70001
to 70004) to check that the trim holds, which is not the 30-sample row of the
specification.

Every figure below comes from the signoff sim of the tree of 2026-12-25. Each
run was made by the command given under its table, with CROSSING replaced by
the crossing's name, and no more than two runs went at once. Every run
completed without a simulator error, and every row was met.

Comparator
----------

The comparator testbench drives the comparator alone with 5 mV of overdrive at
0.70 V through the divider's source impedance, and loads it with a kit NAND
latch. The figure is the slower of the two decisions, CLK rise to the falling
output. A run takes about 3 s.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Decision (at most 2.0 ns)
     - Result
   * - comparator_delay
     - ss_1v9_cold
     - 0.932 ns
     - met
   * - comparator_delay
     - ff_1v7_hot
     - 0.522 ns
     - met
   * - comparator_delay
     - sf_cold
     - 0.532 ns
     - met
   * - comparator_delay
     - sf_hot
     - 0.514 ns
     - met
   * - comparator_delay
     - fs_cold
     - 0.992 ns
     - met
   * - comparator_delay
     - fs_hot
     - 0.766 ns
     - met
   * - comparator_delay
     - ss_passives_low
     - 0.760 ns
     - met
   * - comparator_delay
     - ff_passives_high
     - 0.551 ns
     - met

::

   signoff sim benches/crossings.toml comparator_delay --corner CROSSING -j 1 --out build/crossings/comparator_delay_CROSSING

fs_cold is slower than the locked ss_cold corner, which gave 0.939 ns in the
signoff sim of comparator_delay at ss_cold with the comparator's own
configuration, tree of 2026-12-25. The evaluation path of the comparator is
made of nMOS only, and fs has the slowest nMOS of the kit.

Offset trim
-----------

The trim testbench reads the capacitance that code -1 adds on XP held at
VIN - 0.5 V. A run takes about 2 s.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Trim step (0.20 to 0.43 fF)
     - Result
   * - trim_step
     - ss_1v9_cold
     - 0.317 fF
     - met
   * - trim_step
     - ff_1v7_hot
     - 0.304 fF
     - met
   * - trim_step
     - sf_cold
     - 0.317 fF
     - met
   * - trim_step
     - sf_hot
     - 0.311 fF
     - met
   * - trim_step
     - fs_cold
     - 0.302 fF
     - met
   * - trim_step
     - fs_hot
     - 0.294 fF
     - met
   * - trim_step
     - ss_passives_low
     - 0.299 fF
     - met
   * - trim_step
     - ff_passives_high
     - 0.320 fF
     - met

::

   signoff sim benches/crossings.toml trim_step --corner CROSSING -j 1 --out build/crossings/trim_step_CROSSING

SR latch
--------

The latch testbench measures SB falling to Q rising, both at half VIN, with Q
on its DEC load. A run takes about 2 s.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Set delay (at most 1.0 ns)
     - Result
   * - latch_delay
     - ss_1v9_cold
     - 0.273 ns
     - met
   * - latch_delay
     - ff_1v7_hot
     - 0.218 ns
     - met
   * - latch_delay
     - sf_cold
     - 0.354 ns
     - met
   * - latch_delay
     - sf_hot
     - 0.276 ns
     - met
   * - latch_delay
     - fs_cold
     - 0.239 ns
     - met
   * - latch_delay
     - fs_hot
     - 0.212 ns
     - met
   * - latch_delay
     - ss_passives_low
     - 0.275 ns
     - met
   * - latch_delay
     - ff_passives_high
     - 0.233 ns
     - met

::

   signoff sim benches/crossings.toml latch_delay --corner CROSSING -j 1 --out build/crossings/latch_delay_CROSSING

Q is pulled up by a pMOS of the NAND, so sf_cold, with the slowest pMOS, is the
slowest crossing. The locked ss_cold corner gave 0.342 ns in the signoff sim of
latch_delay at ss_cold with the latch's own configuration, tree of 2026-12-25.

Comparator, trim and latch
--------------------------

These testbenches run the divider, the comparator, the trim bank and the latch
together on the DEC load. The decision testbench prints the decision time at
5 mV of overdrive and the capture and hold margins of DEC at the controller's
flop (sky130_fd_sc_hd__dfrtp_1). The kit has no Liberty of the skewed corners,
so at sf and fs the flop's setup and hold times come from its typical Liberty.
A decision run and a strike window run take about 50 s each, and an offset run
of four samples takes about 25 s.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Decision (at most 2.0 ns)
     - Capture margin (at least 0.25 ns)
     - Hold margin (at least 0 ns)
     - Result
   * - decision
     - ss_1v9_cold
     - 1.566 ns
     - 2.321 ns
     - 1.467 ns
     - met
   * - decision
     - ff_1v7_hot
     - 0.853 ns
     - 3.629 ns
     - 0.930 ns
     - met
   * - decision
     - sf_cold
     - 0.893 ns
     - 3.280 ns
     - 1.019 ns
     - met
   * - decision
     - sf_hot
     - 0.836 ns
     - 3.469 ns
     - 1.019 ns
     - met
   * - decision
     - fs_cold
     - 1.665 ns
     - 2.428 ns
     - 1.428 ns
     - met
   * - decision
     - fs_hot
     - 1.239 ns
     - 3.048 ns
     - 1.298 ns
     - met
   * - decision
     - ss_passives_low
     - 1.222 ns
     - 2.804 ns
     - 1.399 ns
     - met
   * - decision
     - ff_passives_high
     - 0.929 ns
     - 3.492 ns
     - 0.904 ns
     - met

::

   signoff sim benches/crossings.toml decision --corner CROSSING -j 1 --out build/crossings/decision_CROSSING

As for the comparator alone, fs_cold is the slowest crossing. The locked
ss_cold corner gave a decision of 1.542 ns and a capture margin of 2.241 ns in
the signoff sim of decision at ss_cold with the regulator's configuration, tree
of 2026-12-25. At 1 mV of overdrive fs_cold gave 1.906 ns (decision_1mv_ns, which no row
bounds).

The strike window is the share of the precharge half-period in which a 50 fC
strike on the output that should stay high gives a wrong decision. The phases
are 62.5 ps apart, so the window moves in steps of 2.5 %. The VOUT low and
VOUT high columns are the sweeps with VFB 5 mV below and above the reference.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Window (at most 20 %)
     - VOUT low
     - VOUT high
     - Result
   * - strike_window
     - ss_1v9_cold
     - 15.0 %
     - 15.0 %
     - 15.0 %
     - met
   * - strike_window
     - ff_1v7_hot
     - 17.5 %
     - 17.5 %
     - 17.5 %
     - met
   * - strike_window
     - sf_cold
     - 15.0 %
     - 15.0 %
     - 15.0 %
     - met
   * - strike_window
     - sf_hot
     - 17.5 %
     - 17.5 %
     - 17.5 %
     - met
   * - strike_window
     - fs_cold
     - 15.0 %
     - 15.0 %
     - 15.0 %
     - met
   * - strike_window
     - fs_hot
     - 17.5 %
     - 15.0 %
     - 17.5 %
     - met
   * - strike_window
     - ss_passives_low
     - 17.5 %
     - 15.0 %
     - 17.5 %
     - met
   * - strike_window
     - ff_passives_high
     - 17.5 %
     - 15.0 %
     - 17.5 %
     - met

::

   signoff sim benches/crossings.toml strike_window --corner CROSSING -j 1 --out build/crossings/strike_window_CROSSING

The offset testbench finds the trim code at 27 C and 1.8 V for each sample and
holds it at the crossing. The trimmed offset is the magnitude of the trip point
there. Sample 70001 was the worst at every crossing.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Trimmed offset, worst of 4 (at most 5 mV)
     - Least of 4
     - Result
   * - offset
     - ss_1v9_cold
     - 0.563 mV
     - 0.100 mV
     - met
   * - offset
     - ff_1v7_hot
     - 1.300 mV
     - 0.113 mV
     - met
   * - offset
     - sf_cold
     - 0.919 mV
     - 0.100 mV
     - met
   * - offset
     - sf_hot
     - 1.481 mV
     - 0.213 mV
     - met
   * - offset
     - fs_cold
     - 1.738 mV
     - 0.100 mV
     - met
   * - offset
     - fs_hot
     - 1.663 mV
     - 0.188 mV
     - met
   * - offset
     - ss_passives_low
     - 2.038 mV
     - 0.113 mV
     - met
   * - offset
     - ff_passives_high
     - 1.100 mV
     - 0.263 mV
     - met

::

   signoff sim benches/crossings.toml offset --corner CROSSING -j 1 --samples 4 --seed 7 --out build/crossings/offset_CROSSING

Whole regulator
---------------

The whole regulator's shortest testbench is ``regulator``. It finds the trim
code at 27 C, 1.8 V and 5 mA on the crossing's process, holds it at the
crossing's supply and temperature, and measures 10 mA from 0.5 to 1.5 us and
the release to no load after it. The divider, pass array, discharge and output
capacitor have no testbench of their own, so this run covers them. Every row
was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim code
     - Mean VOUT (V)
     - Ripple (mV)
     - Current above load (uA)
     - Units on
     - Spare units
     - Release to no load (ns)
   * - ss_1v9_cold
     - -1
     - 1.3981
     - 11.21
     - 59.4
     - 27.5
     - 32.5
     - 341.1
   * - ff_1v7_hot
     - 0
     - 1.4003
     - 6.55
     - 70.3
     - 40.0
     - 20.0
     - 305.9
   * - sf_cold
     - -1
     - 1.3995
     - 4.83
     - 60.2
     - 52.2
     - 7.8
     - 352.2
   * - sf_hot
     - -1
     - 1.4001
     - 2.87
     - 69.9
     - 47.5
     - 12.5
     - 363.8
   * - fs_cold
     - 0
     - 1.3995
     - 5.94
     - 56.3
     - 40.0
     - 20.0
     - 318.3
   * - fs_hot
     - 0
     - 1.4005
     - 3.20
     - 73.3
     - 40.5
     - 19.5
     - 367.8
   * - ss_passives_low
     - -1
     - 1.3992
     - 5.90
     - 63.8
     - 48.2
     - 11.8
     - 385.2
   * - ff_passives_high
     - -1
     - 1.3998
     - 9.79
     - 62.9
     - 22.8
     - 37.2
     - 295.8

The limits are 1.370 to 1.430 V for the mean, at most 40 mV of ripple, at
least 6 spare units and at most 1000 ns for the release. The fewest spare
units, 7.8, are at sf_cold, where the slow pMOS pass devices carry the least
current. Each run took 147 to 166 s on one core.

Each figure comes from a signoff sim of the tree of 2026-12-25, whose
circuits, controller and regulator testbench are those of commit e04533b,
made by this command with CROSSING filled in::

   signoff sim benches/crossings.toml regulator --corner CROSSING -j 1

