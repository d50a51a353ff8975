# calstep_ldo

calstep_ldo is a trimmed digital low-dropout regulator hard macro in SKY130 for
the core rail of a radiation-tolerant satellite payload processor. It takes 1.7
to 1.9 V on VIN and holds VOUT at 1.400 V for loads up to 10 mA from -40 to
125 C, with a 600 pF output capacitor on chip. A StrongARM comparator compares
half of VOUT with the 0.70 V reference once per 200 MHz cycle, and a NAND SR
latch holds each decision (DEC). DEC drives six pass units directly, and a
synchronous controller counts the other fifty-eight units up and down. The comparator
precharges its internal nodes as well as its outputs, so that charge collected
from a single-event strike during precharge is cleared before evaluation. Its
offset is trimmed by a 5-bit signed bank of switched MOS capacitors on those
internal nodes.

```
 VIN ─┬─────────────────────────────────────┬─────────────┐
      │                                     │             │
   ┌──┴──────────┐  EN[57:0]     ┌──────────┴──────────┐  │
   │ calstep_    │──────────────►│ passarray           │  │ VOUT
   │ ctrl (SV)   │──DIS──┐       │ 58 counted units    ├──┼──► load
   └──▲──────────┘       │  DEC─►│ 6 proportional units│  │
      │ DEC              │       └─────────────────────┘  │
      │                  └──────►discharge ───────────────┤
      │                                         outcap ═══╡ 600 pF MIM
   ┌──┴──────┐  OUTP/OUTN  ┌────────────┐  VFB   ┌────────┴──┐
   │ srlatch │◄────────────│ comparator │◄───────│ divider   │
   └─────────┘             │  XP    XN  │◄─VREFI─│ 2:1, VREF │◄── VREF pin
                           └──┬─────┬───┘        └───────────┘
                           ┌──┴─────┴──┐
                           │   trim    │◄── TRIM[4:0]
                           └───────────┘
```

## Results

The figures below are the worst over the corners of each row (tt, ss_cold,
ss_hot, ff_cold) from the CI run of commit 89b57bb, which ended SIGNOFF OPEN for
calstep_ldo. Two items fail and are listed in `signoff/pending`: the start-up
peak, a row of the project's own, after five recorded attempts, and the
model's ripple at ss_cold, a goal of the project's own, which lies 73 % from
the transistors' there. Every row of the specification is met. The comparator,
trim bank and latch configurations each ended SIGNOFF PASS. The datasheet
(`doc/datasheet.rst`) gives every row with its corner and view, from a table
generated from that run by `scripts/datasheet_results.py`.

The comparator, the trim bank and the SR latch are simulated from their
extracted netlists (capacitance only) in every testbench. The other analog
blocks are schematics with junction areas and estimated wire loads, and the
controller runs in the loop through d_cosim with the routed design's
slow-corner clock to output. In the table, "extracted core" means these three
blocks extracted and the rest on schematics. The sign-off tool labels such a
figure "schematic", because some blocks of its testbench are schematics.

The trimmed offset is the comparator's offset at the code that the search on
the mean output finds for each mismatch sample, so it holds the divider's
ratio error as well. The untrimmed sigma over the 30 samples is 2.81 mV, and
3.78 mV over 200 samples at tt (`signoff sim` of the offset testbench, tree of
2026-12-26). The 30-sample figure moved from 4.77 mV when the divider grew,
because the kit's mismatch draws follow the order of the netlist's devices.

| Figure | Limit | Worst value | Corner | View | Run |
|---|---|---|---|---|---|
| Mean VOUT at 10 mA (mean_output) | 1.370 to 1.430 V | 1.3985 V | ss_hot | extracted core | CI run of commit 89b57bb |
| Ripple, peak to peak (ripple) | at most 40 mV | 19.43 mV | ff_cold | extracted core | CI run of commit 89b57bb |
| Supply current above the load (supply_current) | at most 200 uA | 66.3 uA | tt | extracted core | CI run of commit 89b57bb |
| Start-up to within 30 mV at 10 mA (startup) | at most 1000 ns | 200.5 ns | ff_cold | extracted core | CI run of commit 89b57bb |
| Undershoot, 1 to 5 mA in 20 ns, twelve timings (undershoot) | at most 250 mV | 185.0 mV | ss_cold | extracted core | CI run of commit 89b57bb |
| The same with margin (undershoot_margin, own row) | at most 200 mV | 185.0 mV | ss_cold | extracted core | CI run of commit 89b57bb |
| Comparator decision at 5 mV (decision_time) | at most 2.0 ns | 1.656 ns | ss_cold | extracted core | CI run of commit 89b57bb |
| Trimmed offset at the mean-output code, 30 samples (offset_trimmed) | at most 5 mV (2 mV at tt) | 1.85 mV (1.09 mV at tt) | ss_hot | extracted core | CI run of commit 89b57bb |
| Untrimmed offset sigma (offset_sigma_untrimmed) | reported | 2.81 mV | tt | extracted core | CI run of commit 89b57bb |
| Divider error at VFB, three sigma (divider_ratio_error, own row) | at most 0.7 mV | 0.60 mV | tt | extracted core | CI run of commit 89b57bb |
| Trim range at codes -15 and +15, 27 C (trim_range_low, trim_range_high, own rows) | beyond -16.7 and +16.7 mV | -18.75 and +20.75 mV | ss process, 27 C | extracted | CI run of commit 89b57bb |
| Strike window, 50 fC (strike_window) | at most 20 % | 17.5 % | tt | extracted core | CI run of commit 89b57bb |
| VOUT excursion from a strike (strike_excursion) | at most 25 mV | 8.93 mV | ff_cold | extracted core | CI run of commit 89b57bb |
| Supply rejection at 2 MHz (supply_rejection, stretch) | at least 15 dB | 31.6 dB with the nominal dies' codes (-1 at ss); 18.4 dB at ss_cold with code 0 | ss_hot; ss_cold | extracted core | CI run of commit 89b57bb; CI run of commit 2221ccd, earlier divider |
| Start-up peak at 10 mA (startup_peak, own row, open) | at most 1.60 V | 1.635 V, missed | ff_cold | extracted core | CI run of commit 89b57bb |
| Model ripple at tt against the transistors (goal) | within 25 % | 12.01 against 11.89 mV, 1.1 % | tt | model | CI run of commit 89b57bb |
| Model ripple at the other corners against the transistors (own goals, ss_cold open) | within 25 % | 6.90 against 3.98 mV, 73 %, missed | ss_cold | model | CI run of commit 89b57bb |
| Controller against its reference model (logic_failures) | 0 | 0 | none | RTL | CI run of commit 89b57bb |
| Unknown outputs after reset (logic_unknowns) | 0 | 0 | none | RTL | CI run of commit 89b57bb |
| Controller setup slack (flow_setup_slack) | at least 0 ns | 0.162 ns | slow | routed | CI run of commit 89b57bb |
| Controller hold slack (flow_hold_slack) | at least 0 ns | 0.304 ns | fast | routed | CI run of commit 89b57bb |
| Detailed-route violations (flow_route_violations) | 0 | 0 | none | routed | CI run of commit 89b57bb |
| Controller power at 200 MHz (flow_power, stretch) | reported | 1523 uW | typical view | routed | CI run of commit 89b57bb |

![VOUT and DEC at 10 mA and after the release to no load, tt](doc/figures/regulator_tt.png)

VOUT and DEC at 10 mA and after the release to no load at 1.5 us, tt, with the
comparator, trim and latch extracted (rerun of the regulator deck of the
CI run of commit a5d43ab, by `scripts/plot_waveforms.py`).

## Loop model

`model/` holds a cycle-by-cycle model of the loop in Python: the comparator
with its offset, hysteresis, noise estimate and decision delay, the latch, the
controller's law, the proportional and counted units, the output node and the
load. The `model` testbench measures every parameter on transistors at its own
corner through the netlists that sign-off gives it, runs the same block decks
on that die at 27 C and 1.8 V, finds the trim code there as the testbenches
do, and then prints the model's ripple, mean and spare units at the corner.
Its ripple is held within 25 % of the transistors' at every corner, and at
ss_cold it misses (see *Results*). `make
model` runs the records that are too long for CI on the same model (the VOUT
spectrum, the strike at every cycle of the limit cycle, supply rejection
against frequency, the load step at every phase, trim yield over 100,000
drawn dies on the transistor trim curve, and proportional groups of four, six
and eight units) and writes *Model records* and their plots in `doc/`. It
also compares the candidates for the large-signal path on full-range load
steps, start-up, strikes and window offsets at every corner, which *Design
review* uses to choose the path.

## Controller

`rtl/calstep_ctrl.sv` is checked by `benches/logic.py`: a self-checking
testbench against an independent reference model of the law (directed cases
for every property and fixed-seed random sequences) and a reset test that
asserts reset at 25 phases of the clock and counts unknown output bits, both in
Icarus. `flow/run_flow.py` takes the controller through the stock
OpenROAD-flow-scripts flow for sky130hd, times the routed design one corner at
a time with a 5 % derate, and prints the slacks, route violations, power and
clock to output. `make logic` runs both. DEC is captured by eight flops, each
feeding one slice of the count logic, because one flop with the whole fan-out
missed setup in the half period at the slow corner. The testbench harness and
the loop model take the routed clock to output of the slow corner at every
corner.

## Layout

The comparator, the trim bank and the SR latch are drawn by one Magic Tcl
script each in `layout/`, with the kit's device generators. `make layout`
writes their GDS under `build/layout/`, and every testbench then simulates
their extracted netlists (capacitance only). Each block also has a
configuration of its own (`signoff/comparator.toml`, `signoff/trim.toml`,
`signoff/srlatch.toml`) with DRC, LVS and one row from a short testbench.

| Block | Matching | Row of its own |
|---|---|---|
| comparator | Input pair as a cross-quad of 4 um fingers in two rows, with a dummy at each row end; latch and precharge devices mirrored about the axis; XP and XN on equal metal | CLK to output at 5 mV, at most 2.0 ns |
| trim | Unit capacitors in common-centroid order, the XP and XN banks mirrored, one NOR and inverter on each plate | Trip point at codes -15 and +15 with the extracted comparator and latch, at most -16.7 and at least +16.7 mV at 27 C and 1.8 V |
| srlatch | NAND pair mirrored, two-inverter DEC buffer with a dummy first stage on QB | SB to Q into the DEC load, at most 1.0 ns, and the narrowest set pulse, at most 0.5 ns |

![Comparator layout](doc/figures/comparator_layout.png)
![Trim bank layout](doc/figures/trim_layout.png)
![SR latch layout](doc/figures/srlatch_layout.png)

The plots are drawn from the GDS of `make layout` by `scripts/plot_layout.py`.

## Getting started

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus
Verilog, Magic, netgen, OpenROAD with Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, the SKY130 PDK
under `$PDK_ROOT`, and the sign-off command `signoff`, which judges
every row of the specification against the testbenches. Only a `signoff run`
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, and such a design is not signed
off.

Build the controller library for the testbenches and the drawn blocks, then
run the whole regulator at the typical corner:

```
python3 -m pip install -r requirements.txt
make rtl layout
make typical
```

Run the tests (this is the command that CI runs):

```
make test
```

`make trim SEED=7` takes one mismatch sample with a fixed seed, binary-searches
the 5-bit trim code against the mean output at 5 mA, 27 C, 1.8 V and typical,
and prints the code with the mean output error before and after.
For seed 7 it holds code 1 and moves the error from -2.52 to -0.13 mV
(`make trim SEED=7` on the tree of commit 156c391).

`make corners` runs every testbench at every corner with the mismatch set
through `signoff run`, and `make strike` sweeps the strike phase across the
precharge half-period at each corner. `make model` runs the model's long
records (about 15 minutes) and `make logic` the controller's testbench and flow
(about 5 minutes). `.ci/run` installs what is missing,
builds the controller and the layouts, runs the tests and `signoff run` on
every configuration, and prints `signoff/pending`. The crossings of the
operating ranges (for example ss at 1.9 V and -40 C) are run outside CI and
recorded in *Crossings of the operating ranges*.

A CI run takes about 18 minutes on 8 cores and 120 CPU-minutes (the CI run of
commit dfaa65a in a clean clone with an empty HOME: 1084 s, 118.4 CPU-minutes
of user time and 1.2 of system time). Its figures equal those of the CI run of
commit 89b57bb row for row, which took 133 CPU-minutes. That is over the 100
CPU-minutes that CI should stay within. Most of the rise from the 85
CPU-minutes of the CI run of commit f2d0103 comes from the machine: on it the
regulator testbench at tt took 219 s with the earlier divider and 224 s with
the present one, against the 153 s of that run. Each ngspice run is
single-threaded, so a 2-core machine needs about 60 minutes. The times of the
testbenches in the CI run of commit dfaa65a, each on one core (the flow on two
threads), were:

| Testbench | tt | ss_cold | ss_hot | ff_cold | Total |
|---|---|---|---|---|---|
| regulator | 204 s | 207 s | 200 s | 221 s | 832 s |
| startup | 192 s | 194 s | 188 s | 207 s | 781 s |
| loadstep | 322 s | 414 s | 392 s | 351 s | 1479 s |
| strike_regulator | 186 s | 142 s | 173 s | 180 s | 681 s |
| supply_tone | 142 s | 142 s | 145 s | 164 s | 593 s |
| decision | 80 s | 74 s | 74 s | 84 s | 312 s |
| strike_window | 80 s | 83 s | 75 s | 76 s | 314 s |
| offset (31 or 30 runs) | 134 s | 218 s | 202 s | 217 s | 771 s |
| model | 38 s | 81 s | 82 s | 80 s | 281 s |
| logic | | | | | 10 s |
| flow (wall) | | | | | 150 s |
| All testbenches of `signoff/calstep_ldo.toml` | | | | | 6204 s |

The model testbench runs its block decks twice away from tt, once at the
corner and once on the same die at 27 C and 1.8 V for the trim search.
The four planted faults took 174 s on several cores, the three block
configurations 29 s together, and the installs, tests, controller library
and layouts about 53 s. The loadstep testbench is the longest, because its twelve
steps wait for the 1 mA limit cycle after each release, which takes longest at
ss_cold.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block and the top level `calstep_ldo.spice` |
| `rtl/` | The controller `calstep_ctrl.sv` and its d_cosim wrapper |
| `model/` | The loop model, its block runs and the records of `make model` |
| `flow/` | The controller's flow configuration, constraints and script |
| `layout/` | Magic Tcl scripts of the drawn blocks |
| `benches/` | ngspice testbenches, one per row group, and the regulator harness |
| `scripts/` | Generators of the regular netlists and decks (their outputs are committed) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the controller, the measurements and the generated files; planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review tables, design failures, crossings and figures |
