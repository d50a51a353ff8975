# calstep_ldo

calstep_ldo is a trimmed digital low-dropout regulator hard macro in SKY130 for
the core rail of a radiation-tolerant satellite payload processor. It takes 1.7
to 1.9 V on VIN and holds VOUT at 1.400 V for loads up to 10 mA from -40 to
125 C, with a 600 pF output capacitor on chip. A StrongARM comparator compares
half of VOUT with the 0.70 V reference once per 200 MHz cycle, and a NAND SR
latch holds each decision (DEC). DEC drives four pass units directly, and a
synchronous controller counts the other sixty units up and down. The comparator
precharges its internal nodes as well as its outputs, so that charge collected
from a single-event strike during precharge is cleared before evaluation. Its
offset is trimmed by a 5-bit signed bank of switched MOS capacitors on those
internal nodes.

```
 VIN ─┬─────────────────────────────────────┬─────────────┐
      │                                     │             │
   ┌──┴──────────┐  EN[59:0]     ┌──────────┴──────────┐  │
   │ calstep_    │──────────────►│ passarray           │  │ VOUT
   │ ctrl (SV)   │──DIS──┐       │ 60 counted units    ├──┼──► load
   └──▲──────────┘       │  DEC─►│ 4 proportional units│  │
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

Worst value over the corners of each row (tt, ss_cold, ss_hot, ff_cold; see the
datasheet) from the CI run of commit 9d66e4b, which ended SIGNOFF OPEN: every
failing item is listed in `signoff/pending`. The comparator, the trim bank and
the SR latch are drawn and simulated from their extracted netlists
(capacitance only) in every testbench. The divider, pass array, discharge,
output capacitor and the kit's clock and logic cells are simulated from their
schematics with junction areas and estimated wire loads, and the controller
runs in the loop through d_cosim. Every whole-regulator testbench first finds
the trim code at 27 C, 1.8 V and 5 mA and holds it at its corner. In the table,
"extracted core" means these three blocks extracted and the rest on
schematics. The sign-off tool's own table labels the whole-regulator, decision, strike window and
offset figures "schematic", which is listed as a tool item in
`signoff/pending`.

| Figure | Limit | Worst value | Corner | View | Run |
|---|---|---|---|---|---|
| Mean VOUT at 10 mA, typical (function_typical) | 1.370 to 1.430 V | 1.4003 V | tt | extracted core | CI run of commit 9d66e4b |
| Mean VOUT at 10 mA (mean_output) | 1.370 to 1.430 V | 1.3992 to 1.4014 V | ss_cold, ff_cold | extracted core | CI run of commit 9d66e4b |
| Ripple, peak to peak (ripple) | at most 40 mV | 13.2 mV | ff_cold | extracted core | CI run of commit 9d66e4b |
| Ripple at typical (ripple_typical) | at most 40 mV | 7.23 mV | tt | extracted core | CI run of commit 9d66e4b |
| Supply current above the load (supply_current) | at most 200 uA | 60.8 uA | tt | extracted core | CI run of commit 9d66e4b |
| Start-up to within 30 mV, 10 mA (startup) | at most 1000 ns | 208.4 ns | ff_cold | extracted core | CI run of commit 9d66e4b |
| Undershoot, 1 to 5 mA in 20 ns (undershoot) | at most 250 mV | 170.8 mV | tt | extracted core | CI run of commit 9d66e4b |
| Comparator decision at 5 mV overdrive, worst of codes -15, 0, +15 (decision_time) | at most 2.0 ns | 1.542 ns | ss_cold | extracted core | CI run of commit 9d66e4b |
| Trimmed offset at typical, 30 samples (offset_trimmed_typical) | at most 2 mV | 0.50 mV | tt | extracted core | CI run of commit 9d66e4b |
| Trimmed offset, 30 samples a corner (offset_trimmed) | at most 5 mV | 2.19 mV | ss_cold | extracted core | CI run of commit 9d66e4b |
| Untrimmed offset sigma, 30 samples (offset_sigma_untrimmed) | reported | 4.72 mV | tt | extracted core | CI run of commit 9d66e4b |
| Strike window, 50 fC, both polarities (strike_window) | at most 20 % | 17.5 % | tt, ss_hot, ff_cold | extracted core | CI run of commit 9d66e4b |
| VOUT excursion from a 50 fC strike (strike_excursion) | at most 25 mV | 7.86 mV | ff_cold | extracted core | CI run of commit 9d66e4b |
| Supply rejection, 50 mV at 2 MHz on VIN (supply_rejection, stretch) | at least 15 dB | 25.0 dB | ss_cold | extracted core | CI run of commit 9d66e4b |
| Start-up at no load (light_startup, own row) | at most 1000 ns | 443.6 ns | tt | extracted core | CI run of commit 9d66e4b |
| Release from 10 mA to no load (light_release, own row) | at most 1000 ns | 429.3 ns | ss_hot | extracted core | CI run of commit 9d66e4b |
| Overshoot of a 5 to 1 mA release (release_overshoot, own row) | at most 250 mV | 171.5 mV | ss_cold | extracted core | CI run of commit 9d66e4b |
| Start-up peak at 10 mA (startup_peak, own row, open) | at most 1.60 V | 1.642 V, missed | ff_cold | extracted core | CI run of commit 9d66e4b |
| Spare counted units at 10 mA (spare_units, own row) | at least 6 | 9.3 | ss_cold | extracted core | CI run of commit 9d66e4b |
| Capture margin of DEC at 1 mV (capture_margin, own row) | at least 0.25 ns | 2.24 ns | ss_cold | extracted core | CI run of commit 9d66e4b |
| Hold margin of DEC at 50 mV (hold_margin, own row) | at least 0 ns | 0.91 ns | ff_cold | extracted core | CI run of commit 9d66e4b |
| Offset of the drawn comparator at code 0 without mismatch (offset_systematic, own row) | -0.6 to 0.6 mV | 0.3 mV | tt | extracted core | CI run of commit 9d66e4b |
| Comparator alone, CLK to output at 5 mV (comparator_decision) | at most 2.0 ns | 0.939 ns | ss_cold | extracted | CI run of commit 9d66e4b |
| One trim step on XP (trim_step) | 0.20 to 0.43 fF | 0.299 to 0.320 fF | ss_hot, ff_cold | extracted | CI run of commit 9d66e4b |
| Latch SB to Q into the DEC load (latch_delay) | at most 1.0 ns | 0.342 ns | ss_cold | extracted | CI run of commit 9d66e4b |
| Model ripple and its agreement with the transistors (model_ripple_typical) | goal within 25 % | not built | tt | model | none |
| Controller logic bench, reset test and flow rows | 0 failures, 0 unknowns, slack at least 0 | not built | tt | logic | none |

![VOUT and DEC at 10 mA and after the release to no load, tt](doc/figures/regulator_tt.png)

VOUT and DEC at 10 mA and after the release to no load at 1.5 us, tt, with the
comparator, trim and latch extracted (rerun of the deck of the CI run of commit
9d66e4b by `scripts/plot_waveforms.py`).

![Start-up from reset at 10 mA, tt](doc/figures/startup_tt.png)

Start-up from reset at 10 mA, tt, with the comparator, trim and latch
extracted (rerun of the deck of the CI run of commit 9d66e4b by
`scripts/plot_waveforms.py`).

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
| trim | Unit capacitors in common-centroid order, the XP and XN banks mirrored | One trim step on XP, 0.20 to 0.43 fF |
| srlatch | NAND pair mirrored | SB to Q into the DEC load, at most 1.0 ns |

![Comparator layout](doc/figures/comparator_layout.png)
![Trim bank layout](doc/figures/trim_layout.png)
![SR latch layout](doc/figures/srlatch_layout.png)

The plots are drawn from the GDS of `make layout` by `scripts/plot_layout.py`.

## Getting started

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus
Verilog, Magic, netgen, Python 3 with the packages in `requirements.txt`, the
SKY130 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges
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
For seed 7 it holds code 3 and moves the error from -7.92 to -0.86 mV
(`make trim SEED=7` on the tree of 2026-12-25, whose trim testbench and
circuits are those of commit 9d66e4b).

`make corners` runs every testbench at every corner with the mismatch set
through `signoff run`, and `make strike` sweeps the strike phase across the
precharge half-period at each corner. `.ci/run` installs what is missing,
builds the controller and the layouts, runs the tests and `signoff run` on
every configuration, and prints `signoff/pending`. The crossings of the
operating ranges (for example ss at 1.9 V and -40 C) are run outside CI and
recorded in *Crossings of the operating ranges*.

A CI run takes about 12 minutes on 8 cores and 79 CPU-minutes (the CI run of
commit 9d66e4b in a clean clone: 698 s, 78.6 CPU-minutes of user time). Each
ngspice run is single-threaded, so a 2-core machine needs about 40 minutes.
The times of the testbenches in that run, each on one core, were:

| Testbench | tt | ss_cold | ss_hot | ff_cold | Total |
|---|---|---|---|---|---|
| regulator | 172 s | 168 s | 171 s | 181 s | 692 s |
| startup | 161 s | 171 s | 162 s | 169 s | 662 s |
| loadstep | 217 s | 222 s | 234 s | 236 s | 910 s |
| strike_regulator | 211 s | 220 s | 171 s | 154 s | 755 s |
| supply_tone | 130 s | 132 s | 147 s | 134 s | 543 s |
| decision | 47 s | 51 s | 50 s | 46 s | 194 s |
| strike_window | 55 s | 54 s | 51 s | 51 s | 210 s |
| offset (31 or 30 runs) | 86 s | 155 s | 152 s | 150 s | 543 s |
| All testbenches of `signoff/calstep_ldo.toml` | | | | | 4508 s |

The planted fault took 48 s, the three block configurations 14 s together,
and the tests, controller library and layouts about 1 minute.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block and the top level `calstep_ldo.spice` |
| `rtl/` | The controller `calstep_ctrl.sv` and its d_cosim wrapper |
| `layout/` | Magic Tcl scripts of the drawn blocks |
| `benches/` | ngspice testbenches, one per row group, and the regulator harness |
| `scripts/` | Generators of the regular netlists and decks (their outputs are committed) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the controller, the measurements and the generated files; planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review tables, design failures, crossings and figures |
