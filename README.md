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

Worst value over the corners of each row (tt, ss_cold, ss_hot, ff_cold; see the datasheet), with the regulator, controller and every block on transistors and the controller in the loop through d_cosim. No block is drawn yet, so every transistor figure is from the schematics with junction areas and estimated wire loads. The whole-regulator rows run without a mismatch sample at trim code 0; the trim search that sets the code at 5 mA is not built yet (listed in `signoff/pending`). The whole run of commit d794d34 ended SIGNOFF FAIL only because two stretch rows stood in the pending list with nothing failing under them; those rows are now removed, and every other failing item is listed in `signoff/pending`. Its supply tone figures were wrong (see the design notes). The whole CI run of commit b4736ce (SIGNOFF OPEN, 1931 s on this machine) ran the fixed testbench at every corner and gave every other figure of the table unchanged.

| Figure | Limit | Worst value | Corner | View | Run |
|---|---|---|---|---|---|
| Mean VOUT at 10 mA, typical (function_typical) | 1.370 to 1.430 V | 1.4002 V | tt | schematic | signoff run of commit d794d34 |
| Mean VOUT at 10 mA (mean_output) | 1.370 to 1.430 V | 1.3986 V | ss_hot | schematic | signoff run of commit d794d34 |
| Ripple, peak to peak (ripple) | at most 40 mV | 22.9 mV | ff_cold | schematic | signoff run of commit d794d34 |
| Ripple at typical (ripple_typical) | at most 40 mV | 8.56 mV | tt | schematic | signoff run of commit d794d34 |
| Supply current above the load (supply_current) | at most 200 uA | 54.8 uA | tt | schematic | signoff run of commit d794d34 |
| Start-up to within 30 mV, 10 mA (startup) | at most 1000 ns | 264.8 ns | ff_cold | schematic | signoff run of commit d794d34 |
| Undershoot, 1 to 5 mA in 20 ns (undershoot) | at most 250 mV | 175.5 mV | ss_cold | schematic | signoff run of commit d794d34 |
| Comparator decision at 5 mV overdrive (decision_time) | at most 2.0 ns | 1.326 ns | ss_cold | schematic | signoff run of commit d794d34 |
| Trimmed offset at typical, 30 samples (offset_trimmed_typical) | at most 2 mV | 0.952 mV | tt | schematic | signoff run of commit d794d34 |
| Trimmed offset, 30 samples a corner (offset_trimmed) | at most 5 mV | 2.319 mV | ss_cold | schematic | signoff run of commit d794d34 |
| Untrimmed offset sigma, 30 samples (offset_sigma_untrimmed) | reported | 3.91 mV | tt | schematic | signoff run of commit d794d34 |
| Strike window, 50 fC (strike_window) | at most 20 % | 17.5 % | tt, ss_hot, ff_cold | schematic | signoff run of commit d794d34 |
| VOUT excursion from a 50 fC strike (strike_excursion) | at most 25 mV | 4.56 mV | tt | schematic | signoff run of commit d794d34 |
| Start-up at no load (light_startup, own row) | at most 1000 ns | 717.7 ns | ss_hot | schematic | signoff run of commit d794d34 |
| Release from 10 mA to no load (light_release, own row) | at most 1000 ns | 587.1 ns | ss_hot | schematic | signoff run of commit d794d34 |
| Supply rejection, 50 mV at 2 MHz on VIN (supply_rejection, stretch) | at least 15 dB | 26.0 dB | ss_cold | schematic | signoff run in CI of commit b4736ce |
| Model ripple and its agreement with the transistors (model_ripple_typical) | goal within 25 % | not built | tt | model | none |
| Controller logic bench, reset test and flow rows | 0 failures, 0 unknowns, slack at least 0 | not built | tt | logic | none |

![VOUT and DEC in regulation at 10 mA, tt](doc/figures/regulator_tt.png)

VOUT and DEC in regulation at 10 mA, tt, schematic: the last microsecond of the regulator testbench (rerun of the deck of the signoff run of commit d794d34 by `scripts/plot_waveforms.py`).

![Start-up from reset at 10 mA, tt](doc/figures/startup_tt.png)

Start-up from reset at 10 mA, tt, schematic (rerun of the deck of the signoff sim of startup at tt, commit 3fb011f, whose circuits and testbenches are those of d794d34, drawn by `scripts/plot_waveforms.py`).

## Getting started

The project needs ngspice 45 with d_cosim and Icarus Verilog support, Icarus
Verilog, Python 3 with the packages in `requirements.txt`, the SKY130 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification against the benches. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed
in `signoff/pending`, and such a design is not signed off.

Set up and run the whole regulator at the typical corner:

```
python3 -m pip install -r requirements.txt
make typical
```

Run the tests (this is the command that CI runs):

```
make test
```

`make corners` runs every bench at every corner with the mismatch set through
`signoff run`, and `make strike` sweeps the strike phase across the precharge
half-period at each corner. `.ci/run` installs what is missing, builds the
controller, runs the tests and `signoff run` on every configuration, and prints
`signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block and the top level `calstep_ldo.spice` |
| `rtl/` | The controller `calstep_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per row group, and the regulator harness |
| `scripts/` | Generators of the regular netlists and decks (their outputs are committed) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the controller and the generated files |
| `doc/` | Datasheet, design review table and design notes |
