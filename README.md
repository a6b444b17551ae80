# indigo-latch

indigo-latch is a 16-word by 16-bit SRAM macro for the SKY130 process that
runs its core from 0.54 to 0.66 V and reads out to a 1.8 V domain. Each bit is
a DICE latch, so a particle strike on any one storage node is undone by the
other three, and it is read through a decoupled two-transistor buffer so that
a read never disturbs the cell. Writes go through four access devices under a
write wordline that a bootstrap on a MIM capacitor lifts to about 1.75 times
VDD. Sense timing comes from a worst-case replica column: one to four active
dummies, chosen by RSEL, discharge a replica line, and an XOR of that line
against a second, undischarged one raises sense enable with no delay chain. A
start-up controller on the 1.8 V side calibrates RSEL at power-up. The macro
is meant for the always-on logic of implants and small satellites.

## 1. Block diagram

```
 1.8 V domain                 |  core VDD (0.54-0.66 V), VBST
                              |
 CLK CE WE A[3:0] D[15:0] ----+--> input_latch --> row_decoder --RWL[15:0]--> +----------------+
 RSEL[1:0]                    |   phase_control        | SEL            WWL   | array 16 x 16  |
        ^                     |        |               v                --->  | dice_cell      |
 startup_controller           |        |         wwl_driver (gates at VDD18)  +----------------+
 (SystemVerilog)              |        +--> boost --VBST--^                          | RBL[15:0]
        ^                     |        +--> write_driver --WBL/WBLB[15:0]-->         |
        |                     |        +--> replica (RRBL, RRBLB) --> sense_xor --SE-+
        |                     |                                                      v
 Q[15:0] <-- up_shifter <-----+------------------- sense_amp (RBL vs VREF) <-- precharge
```

## 2. Results

RESULTS_TABLE

## 3. Use

The main job runs the whole macro with the start-up controller in the loop at
the typical corner (0.6 V, 27 C) and prints its error count, calibration
clocks and core current:

```
make macro
```

The tests (netlist structure, generated netlists up to date, controller in
Icarus) run with:

```
make test
```

`make signoff` runs every bench at every corner and judges each figure
against the specification.

## 4. Sign-off

The project needs the `signoff` tool on the PATH. It runs the benches at the
five corners of the specification, with mismatch samples where a row asks for
them, and compares every figure with the locked limits in
`signoff/indigo_latch.limits.toml`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. Rows and parts that are not met or not built yet
are listed, each with its reason, in `signoff/pending`, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE leaf cells |
| `xschem/` | schematics of dice_cell, sense_amp, up_shifter and boost, netlisted by `make` into `build/xschem/` |
| `netlists/` | column, replica, array and top levels, written by `tools/gen_netlists.py` |
| `rtl/` | start-up controller |
| `benches/` | ngspice benches and their d_cosim drivers |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review table and design failures |
| `tests/` | tests, planted faults and test inputs |

## 6. Run times

RUN_TIMES
