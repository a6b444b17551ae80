# indigo-latch

indigo-latch is a 16-word by 16-bit SRAM macro for the SKY130 process that
runs its core from 0.54 to 0.66 V and reads out to a 1.8 V domain. Each bit is
a DICE latch, so a particle strike on any one storage node is undone by the
other three, and it is read through a decoupled two-transistor buffer so that
a read never disturbs the cell. Writes go through four access devices under a
write wordline that a bootstrap on a MIM capacitor lifts to about 1.75 times
VDD (boost bench at typical, schematic). Sense timing comes from a worst-case
replica column: one to four active dummies, chosen by RSEL, discharge a
replica line, and an XOR of that line against a second, undischarged one
raises sense enable with no delay chain. A start-up controller on the 1.8 V
side calibrates RSEL at power-up. The macro is meant for the always-on logic
of implants and small satellites.

## 1. Block diagram

```
 1.8 V domain                 |  core VDD (0.54-0.66 V), VBST
                              |
 CLK CE WE A[3:0] D[15:0] ----+--> input_latch --> row_decoder --RWL[15:0]--> +----------------------+
 RSEL[1:0]                    |   phase_control        | SEL            WWL   | array 16 x 16        |
        ^                     |        |               v                --->  | words 0-14 dice_cell |
 startup_controller           |        |         wwl_driver (gates at VDD18)  | word 15 dice_check   |
 (SystemVerilog)              |        +--> boost --VBST--^                   +----------------------+
        ^                     |        +--> write_driver --WBL/WBLB[15:0]-->         | RBL[15:0]
        |                     |        +--DWL[3:0]--> replica (RRBL, RRBLB)          |
        |                     |                          |                           v
        |                     |                      sense_xor --SEN--> SE inverter in each sense_amp
        |                     |                                                      |
 Q[15:0] <-- up_shifter <-----+------------------- sense_amp (RBL vs VREF) <-- precharge
```

Each read wordline and each dummy wordline is one NOR gate of its
precomputed select and CLK, so replica and data rows start on the same edge.
sense_xor pulls the shared SEN line low through NMOS, and every column makes
its own SE with a small inverter. The sense amplifier is an integrating NMOS
pair into a cross-coupled pair of NOR gates. Word 15, the check word of the
calibration, is dice_check, whose four-device read stack carries less
current than a data cell 3 sigma weak. The VREF gap is 50 mV below VDD in
every bench.

The read path of one column (precharge, sense_amp with a common-centroid
input pair and dummies, sense_xor and up_shifter) is drawn in Magic by
`layout/read_path.tcl` at the 17.3 um column pitch, and every sign-off bench
simulates those four leaves as extracted netlists (capacitance only).

![Drawn read path: precharge, sense_amp, sense_xor and up_shifter, made by make layout-png](doc/read_path_layout.png)

## 2. Results

The table below is `spec/table.md` of the `signoff run` made by `.ci/run` in a
clean clone of commit 9b0597d; the only later changes are to the pending list
and the documents.
Every figure comes from the schematic, simulated in ngspice with the kit's
continuous models at the corners of the specification; no layout is drawn or
extracted yet. "Worst" is the worst value over the corners and mismatch
samples that the row names, and "Where" is the run that gave it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bit errors after calibration, 1 MHz, typical | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors after calibration, 1 MHz, every corner | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| Controller clocks from reset release to calibration done | at most 64 | 9 | clocks | typical | 9 | 9 | met on the schematic |
| Core supply current, reads and writes alternating at 1 MHz | at most 3 | 2.3925 | uA | typical | 2.3925 | 2.3925 | met on the schematic |
| Read access, clock to 1.8 V output, critical column | at most 300 | 499.44 | ns | slow | 499.44 | 499.44 | missed on the schematic |
| Critical-column read errors after calibration, worst-case leakage loads | at most 0 | 103 | bits | slow sample 1 | 0 | 103 | missed on the schematic |
| Boosted write, clock to the last of the four storage nodes flipped | at most 500 | 302.78 | ns | slow sample 40 | 203.51 | 302.78 | met on the schematic |
| 70 ps, plus or minus 75 uA on any single storage node, hold and read | at most 0 | 0 | cells | typical | 0 | 0 | met on the schematic |
| Array standby leakage | at most 1 | 63.916 | uA | fast | 63.916 | 63.916 | missed on the schematic (stretch) |
| Model bitline swing at sense enable against the transistors | at most 15 |  | % |  |  |  | not measured |
| Self-checking controller bench around the macro model | at most 0 |  | checks |  |  |  | not measured |
| Unknown controller outputs after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing violations of the controller layout | at most 0 |  | markers |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Critical-column calibration, scored writes and reads, every corner | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| RBL swing at SE with three active dummies; VREF gap of 50 mV plus 3 sigma of offset | at least 65 | 319.52 | mV | weak_nmos | 319.52 | 659.01 | met on the schematic |
| Array standby leakage at every corner, printed only | at most 1 | 128.33 | uA | weak_nmos | 0.0035693 | 128.33 | missed on the schematic (stretch) |
| VBST droop from the boost peak to the end of the access phase | at most 10 | 5.158 | % of VDD | fast | 0.22789 | 5.158 | met on the schematic |
| Smallest over largest RRBL drop at the SE trip, 0 and 70 C, 0.54 and 0.66 V; one calibration step buys 0.75 | at least 0.75 | 0.60336 |  | weak_nmos | 0.60336 | 0.81105 | missed on the schematic |

The rows that are missed or not measured stand in `signoff/pending` with
their reasons. Read access at slow (0.54 V, 0 C) is 499 ns against 300 ns,
and with mismatch the read runs past the access phase in 40 of 50 samples; at
typical it is 70 ns. The whole macro writes and reads the checkerboard and its
inverse with zero errors at all five corners, and calibrates in 9 clocks.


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

Both commands build what they need first: the netlists, the xschem netlists,
the controller's co-simulation images, the GDS of the drawn read path and the
Python environment of the tests under `build/`. Other targets are listed
below.

| Target | What it does |
|---|---|
| `make signoff` | every bench at every corner, judged against the specification |
| `make layout` | draws the four read-path leaves into `build/gds/` |
| `make layout-png` | redraws `doc/read_path_layout.png` from that GDS |
| `make -j4 -k crossings` | the block benches at the crossings of the ranges, outside CI |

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
| `xschem/` | schematics of dice_cell, up_shifter and boost, netlisted by `make` into `build/xschem/` |
| `netlists/` | column, replica, array and top levels, written by `tools/gen_netlists.py` |
| `layout/` | Magic script of the drawn read path and the script of its picture |
| `rtl/` | start-up controller |
| `benches/` | ngspice benches, their d_cosim drivers, the calibration cross-check and the crossings configuration |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | design review, design failures, convergence runs, crossings and the layout picture |
| `tests/` | tests, planted faults and test inputs |

## 6. Run times

The figures below are the wall times of single runs inside that `signoff run`,
which ran 8 simulations at a time on 8 cores, one ngspice thread each; each
run is one process, so its CPU time is within a few percent of its wall time.

| Run | Simulated time | Wall time |
|---|---|---|
| macro bench, typical | 84 us (ramp, 9 calibration clocks, 66 test cycles) | 25 min |
| column bench, one mismatch sample at slow | 32 to 40 us | 4 min |
| column bench, typical | 32 us | 3 min |
| whole `.ci/run`: build, tests, `signoff run` with the planted fault | | 47 min |

The five macro corners run side by side and set the length of the whole run;
the 50 column samples fill the remaining cores.

