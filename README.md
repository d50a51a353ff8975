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

RESULTS_TABLE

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
