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

Every figure below comes from the signoff sim of the tree of 2026-12-25,
except the offset and whole-regulator runs, which were made again with the
divider of eight segments an arm (tree of 2026-12-26). The comparator, trim
range, latch, decision and strike window runs were not made again, and all of
them but the latch's load the earlier divider. Each run was made by the
command given under its table, with CROSSING replaced by the crossing's name,
and no more than four runs went at once. Every run completed without a
simulator error, and every row was met.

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

The trim range testbench bisects the trip point of the comparator, trim bank
and latch at codes -15 and +15, at 27 C and 1.8 V on the crossing's process
and passives, where a tester finds the code. The trip point is taken against
zero, so the comparator's own offset counts against the range. A run takes
about 6 s. The temperature and supply of a crossing do not enter, so the cold
and hot crossings of one process give the same figures.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Code -15 (at most -16.7 mV)
     - Code +15 (at least +16.7 mV)
     - Result
   * - trim_range
     - ss_1v9_cold
     - -18.65 mV
     - +20.95 mV
     - met
   * - trim_range
     - ff_1v7_hot
     - -22.85 mV
     - +25.85 mV
     - met
   * - trim_range
     - sf_cold
     - -24.05 mV
     - +27.35 mV
     - met
   * - trim_range
     - sf_hot
     - -24.05 mV
     - +27.35 mV
     - met
   * - trim_range
     - fs_cold
     - -17.65 mV
     - +19.95 mV
     - met
   * - trim_range
     - fs_hot
     - -17.65 mV
     - +19.95 mV
     - met
   * - trim_range
     - ss_passives_low
     - -18.65 mV
     - +20.95 mV
     - met
   * - trim_range
     - ff_passives_high
     - -22.95 mV
     - +25.85 mV
     - met

::

   signoff sim benches/crossings.toml trim_range -j 2 --out build/crossings/trim_range

fs, with the slowest nMOS, has the narrowest range. The locked corners gave
-20.85 and +23.45 mV at tt and -18.55 and +20.95 mV at ss in ``signoff sim``
of trim_range with the trim block's own configuration, tree of 2026-12-25.

SR latch
--------

The latch testbench measures SB falling to Q rising, both at half VIN, with Q
on its DEC load: the six proportional pass units with their drivers, the
controller's DEC port and the wires. A run takes about 2 s.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Set delay (at most 1.0 ns)
     - Result
   * - latch_delay
     - ss_1v9_cold
     - 0.383 ns
     - met
   * - latch_delay
     - ff_1v7_hot
     - 0.313 ns
     - met
   * - latch_delay
     - sf_cold
     - 0.436 ns
     - met
   * - latch_delay
     - sf_hot
     - 0.372 ns
     - met
   * - latch_delay
     - fs_cold
     - 0.377 ns
     - met
   * - latch_delay
     - fs_hot
     - 0.363 ns
     - met
   * - latch_delay
     - ss_passives_low
     - 0.437 ns
     - met
   * - latch_delay
     - ff_passives_high
     - 0.290 ns
     - met

::

   signoff sim benches/crossings.toml latch_delay -j 2 --out build/crossings/latch_delay

Q is pulled up by a pMOS of the NAND and the DEC buffer, so sf_cold, with the
slowest pMOS, and ss with low passives are the slowest crossings. The locked
ss_cold corner gave 0.525 ns in the signoff sim of latch_delay at ss_cold with
the latch's own configuration on the same load, tree of 2026-12-25.

Comparator, trim and latch
--------------------------

These testbenches run the divider, the comparator, the trim bank and the latch
together on the DEC load. The decision testbench prints the decision time at
5 mV of overdrive and the capture and hold margins of DEC at the controller's
flops (sky130_fd_sc_hd__dfxtp_1). The kit has no Liberty of the skewed corners,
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
     - 1.679 ns
     - 1.968 ns
     - 1.710 ns
     - met
   * - decision
     - ff_1v7_hot
     - 0.911 ns
     - 3.428 ns
     - 1.094 ns
     - met
   * - decision
     - sf_cold
     - 0.956 ns
     - 3.090 ns
     - 1.269 ns
     - met
   * - decision
     - sf_hot
     - 0.892 ns
     - 3.256 ns
     - 1.207 ns
     - met
   * - decision
     - fs_cold
     - 1.796 ns
     - 2.129 ns
     - 1.667 ns
     - met
   * - decision
     - fs_hot
     - 1.325 ns
     - 2.797 ns
     - 1.487 ns
     - met
   * - decision
     - ss_passives_low
     - 1.305 ns
     - 2.522 ns
     - 1.630 ns
     - met
   * - decision
     - ff_passives_high
     - 0.994 ns
     - 3.295 ns
     - 1.077 ns
     - met

::

   signoff sim benches/crossings.toml decision -j 3 --out build/crossings/decision

As for the comparator alone, fs_cold is the slowest crossing. The locked
ss_cold corner gave a decision of 1.658 ns and a capture margin of 1.832 ns in
the signoff sim of decision at ss_cold with the regulator's configuration, tree
of 2026-12-25. At 1 mV of overdrive fs_cold gave 2.053 ns (decision_1mv_ns,
which no row bounds). These decision runs, and the latch and trim range runs
above, were made again after the trim bank grew and the DEC net took six
proportional units and the controller's DEC port. The larger bank loads XP and
XN, which slowed the decision at fs_cold from 1.665 to 1.796 ns.

The strike window is the share of the precharge half-period in which a 50 fC
strike on the output that should stay high gives a wrong decision. The phases
are 62.5 ps apart, so the window moves in steps of 2.5 %. The VOUT low and
VOUT high columns are the sweeps with VFB 5 mV below and above the reference.
DEC is read at the rising edge that ends the struck precharge and at the next
rising edge, where the controller captures the decision. These runs were made
again with that reading and the DEC net of six proportional units.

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
     - 17.5 %
     - 15.0 %
     - 17.5 %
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

   signoff sim benches/crossings.toml strike_window -j 2 --out build/crossings/strike_window

The offset testbench finds the trim code of each sample as the search on the
mean output at 27 C, 1.8 V and 5 mA finds it, and holds it at the crossing.
The trimmed offset is the magnitude of the trip point there. Sample 70003 was
the worst at every crossing but fs_cold, where 70004 was, and ss_passives_low,
where 70001 was. These runs were made again with the divider of eight segments
an arm and the code of the mean-output search, one crossing at a time (tree of
2026-12-26).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Crossing
     - Trimmed offset, worst of 4 (at most 5 mV)
     - Least of 4
     - Result
   * - offset
     - ss_1v9_cold
     - 1.205 mV
     - 0.348 mV
     - met
   * - offset
     - ff_1v7_hot
     - 1.502 mV
     - 0.335 mV
     - met
   * - offset
     - sf_cold
     - 0.437 mV
     - 0.172 mV
     - met
   * - offset
     - sf_hot
     - 1.563 mV
     - 0.628 mV
     - met
   * - offset
     - fs_cold
     - 0.841 mV
     - 0.493 mV
     - met
   * - offset
     - fs_hot
     - 1.907 mV
     - 0.041 mV
     - met
   * - offset
     - ss_passives_low
     - 0.950 mV
     - 0.044 mV
     - met
   * - offset
     - ff_passives_high
     - 0.424 mV
     - 0.165 mV
     - met

::

   signoff sim benches/crossings.toml offset --corner CROSSING -j 4 --samples 4 --seed 7 --out build/crossings/offset_CROSSING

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
     - 1.3987
     - 7.29
     - 76.4
     - 26.5
     - 31.5
     - 351.4
   * - ff_1v7_hot
     - 0
     - 1.4024
     - 11.17
     - 82.5
     - 39.2
     - 18.8
     - 307.9
   * - sf_cold
     - 0
     - 1.4021
     - 4.57
     - 74.3
     - 51.5
     - 6.5
     - 344.0
   * - sf_hot
     - 0
     - 1.4013
     - 5.08
     - 78.3
     - 46.5
     - 11.5
     - 365.8
   * - fs_cold
     - 0
     - 1.3998
     - 9.66
     - 60.8
     - 39.0
     - 19.0
     - 310.1
   * - fs_hot
     - 0
     - 1.4010
     - 5.75
     - 82.1
     - 39.5
     - 18.5
     - 359.6
   * - ss_passives_low
     - -1
     - 1.3984
     - 9.01
     - 68.1
     - 47.0
     - 11.0
     - 377.0
   * - ff_passives_high
     - 0
     - 1.4011
     - 15.82
     - 69.7
     - 21.8
     - 36.2
     - 282.5

The limits are 1.370 to 1.430 V for the mean, at most 40 mV of ripple, at
least 6 spare units and at most 1000 ns for the release. The fewest spare
units, 6.5 of 58, are at sf_cold, where the slow pMOS pass devices carry the
least current. That is the thinnest margin of the crossings, and it leaves
about half a unit for the drawn array's straps there (7.8 of 60 with four
proportional units before).

Each figure comes from a signoff sim with the divider of eight segments an
arm, six proportional units and 58 counted (tree of 2026-12-26), made by this
command. The nominal dies of ss_1v9_cold and ss_passives_low now hold trim code
-1, as the nominal ss die does in CI::

   signoff sim benches/crossings.toml regulator -j 4 --out build/crossings/regulator

