# indigo-latch

indigo-latch is a 16-word by 16-bit SRAM macro for the SKY130 process that
runs its core from 0.54 to 0.66 V and reads out to a 1.8 V domain. Each bit is
a DICE latch, so a particle strike on any one storage node is undone by the
other three, and it is read through a decoupled two-transistor buffer so that
a read never disturbs the cell. Writes go through four access devices under a
write wordline that a bootstrap on a MIM capacitor lifts to 1.68 times VDD
(boost bench at typical, schematic, clean-clone run of 5a179b3). Sense timing
comes from a worst-case replica column: one to four active dummies, chosen by
RSEL, discharge a replica line, and an XOR of that line against a second,
undischarged one raises sense enable with no delay chain. A start-up
controller on the 1.8 V side calibrates RSEL at power-up. The macro is meant
for the always-on logic of implants and small satellites.

Pins, timing and the figures at every corner are in the datasheet, `doc/datasheet.rst`.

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

At weak_nmos an off LVT PMOS leaks about half of what an on LVT NMOS drives,
so SE, the node that a ratioed gate held worst, is held by 1.8 V signals
rather than by width. SE is clamped to ground by PCH (the VDD18-level
inverse of PCH_N) through precharge and idle cycles, and PCH_N lifts the
floating SEN about 30 mV over VDD as a read starts. The
PMOS wells of the array cells are on VDD18, so the cells leak little and
hold their data with the core supply lowered to 0.45 V. VDD18 must rise no
later than VDD.

The read path of one column (precharge, sense_amp with a common-centroid
input pair and dummies, sense_xor and up_shifter) is drawn in Magic by
`layout/read_path.tcl` at the 17.3 um column pitch, and every sign-off bench
simulates those four leaves as extracted netlists (capacitance only).

![Drawn read path: precharge, sense_amp, sense_xor and up_shifter, made by make layout-png](doc/read_path_layout.png)

## 2. Results

The tables below are the `spec/table.md` files of the two `signoff run`s that
`.ci/run` made in a clean clone of commit 763b13a, with an empty HOME, on 8
cores; the main configuration's rows took 51 minutes of it (section 6). In
that run ngspice broke one sense amplifier run off at its first point (slow,
sample 5), so the three sense amplifier rows with samples show an error
there; the commit after it starts such a run again.

The first table is the main configuration, `signoff/indigo_latch.toml`. In
every one of its benches the four drawn leaves of the read path (precharge,
sense_amp, sense_xor and up_shifter) are extracted netlists with their wiring
capacitance, and every other block (cells, replica, decoders, phase control,
boost, write path and the kit's buffers) is its schematic with junction areas
and estimated wire loads. The tool's status column says "on the schematic"
because each bench holds schematic blocks, so read access, the sense and SE
figures and the RBL swings come from the extracted read path, and write,
upset, leakage and boost figures from the schematic. The model rows come
from the Python model in `model/`, whose parameters the model testbench
simulates at each corner on the same netlists, and the controller rows from
Icarus and from the OpenROAD flow of the routed controller. "Worst" is the worst
value over the corners and mismatch samples that the row names, and "Where"
is the run that gave it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, bit errors after calibration, 1 MHz, typical | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| Checkerboard and inverse, bit errors after calibration, 1 MHz, every corner | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| Controller clocks from reset release to calibration done | at most 64 | 9 | clocks | typical | 9 | 9 | met on the schematic |
| Core supply current, reads and writes alternating at 1 MHz | at most 3 | 2.7226 | uA | typical | 2.7226 | 2.7226 | met on the schematic |
| Read access, clock to 1.8 V output, critical column | at most 300 | 278 | ns | slow | 278 | 278 | met on the schematic |
| Critical-column read errors after calibration, worst-case leakage loads | at most 0 | 0 | bits | slow sample 1 | 0 | 0 | met on the schematic |
| Boosted write, clock to the last of the four storage nodes flipped | at most 500 | 282.08 | ns | slow sample 42 | 227.64 | 282.08 | met on the schematic |
| 70 ps, plus or minus 75 uA on any single storage node, hold and read | at most 0 | 0 | cells | typical | 0 | 0 | met on the schematic |
| Array standby leakage | at most 1 | 15.94 | uA | fast | 15.94 | 15.94 | missed on the schematic (stretch) |
| Model bitline swing at sense enable against the transistors | at most 15 | 14.941 | % | weak_nmos | 0.71191 | 14.941 | met on the schematic |
| Self-checking controller bench around the macro model | at most 0 | 0 | checks | typical | 0 | 0 | met |
| Unknown controller outputs after reset, in Icarus | at most 0 | 0 | outputs | typical | 0 | 0 | met |
| Routing violations of the controller layout | at most 0 | 0 | markers | typical | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.913 | ns | typical | 0.913 | 0.913 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.284 | ns | typical | 0.284 | 0.284 | met |
| Weak-cell reads calibrated at one corner of the temperature and supply range and read at the opposite one, four ways | at most 0 | 202 | bits | fast | 0 | 202 | missed on the schematic |
| Critical-column calibration, scored writes and reads, every corner | at most 0 | 0 | bits | typical | 0 | 0 | met on the schematic |
| Wordlines, SEN, SE and sense latch nodes off their rail in precharge, idle and access before launch | at most 50 | 46.453 | mV | weak_nmos sample 1 | 6.7873 | 46.453 | met on the schematic |
| Critical-column cells that lose their data through 10 us at a 0.45 V core supply | at most 0 | 0 | cells | weak_nmos sample 1 | 0 | 0 | met on the schematic |
| Sense amplifier input offset, 3 sigma about the mean, 20 samples | at most 20 |  | mV |  |  |  | not measured |
| RBL swing at SE with three active dummies; VREF gap of 50 mV plus 3 sigma of offset | at least 65 | 147.16 | mV | weak_nmos | 147.16 | 559.88 | met on the schematic |
| RBL swing at SE with three active dummies over four | at least 1.15 | 1 |  | weak_pmos | 1 | 1.207 | missed on the schematic |
| Model sense margin of a 3-sigma weak cell, fast replica and 3-sigma sense error, calibrated and read at any end of the temperature and supply range | at least 0 | 7.1969 | mV | weak_nmos | 7.1969 | 26.433 | met on the schematic |
| Model sense margin of a 3-sigma weak cell, fast replica and 3-sigma sense error, calibrated and read at the corner | at least 0 | 7.1969 | mV | weak_nmos | 7.1969 | 29.404 | met on the schematic |
| Sense amplifier resolution from SE, 20 mV either way | at most 50 | 47.162 | ns | slow | 2.2344 | 47.162 | met on the schematic |
| Sense amplifier decisions wrong at 20 mV either way | at most 0 | 0 | decisions | typical | 0 | 0 | met on the schematic |
| Sense amplifier decisions wrong at 20 mV either way, 20 samples | at most 0 |  | decisions |  |  |  | not measured |
| Sense amplifier decisions that fail at the ends of the offset search and 2 mV either side of the offset, 20 samples | at most 0 |  | checks |  |  |  | not measured |
| Replica XOR trip to SE at the column | at most 50 | 48.85 | ns | slow | 2.4491 | 48.85 | met on the schematic |
| Smallest over largest RRBL drop at the SE trip, 0 and 70 C, 0.54 and 0.66 V; one calibration step buys 0.75 | at least 0.75 | 0.42024 |  | weak_nmos | 0.42024 | 0.80655 | missed on the schematic |
| VBST droop from the boost peak to the end of the access phase | at most 10 | 0.23091 | % of VDD | fast | 0 | 0.23091 | met on the schematic |
| Q15 transitions through mid-VDD18 in the read of 0 and the read of 1, critical column | at most 1 | 1 | transitions | typical | 1 | 1 | met on the schematic |
| Q15 transitions through mid-VDD18 in the read of 0 and the read of 1, critical column, 50 samples | at most 1 | 1 | transitions | slow sample 1 | 1 | 1 | met on the schematic |
| Two lone DICE cells in hold, 70 ps at plus or minus 75 uA on each storage node, both states | at most 0 | 0 | strikes | typical | 0 | 0 | met on the schematic |
| Array standby leakage at every corner, printed only | at most 1 | 30.082 | uA | weak_nmos | 0.067738 | 30.082 | missed on the schematic (stretch) |

The second table is the drawn read path, `signoff/indigo_latch_read_path.toml`,
whose figures all come from the extracted leaves. All four leaves have zero
DRC errors and an LVS match, and the planted layout fault (one finger of the
RBL input device wired to DB) is caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read line, 45 fF and a sense amplifier input, from 0 V to 10 mV under VDD, in half the 500 ns precharge phase | at most 250 | 108.09 | ns | weak_pmos | 5.183 | 108.09 | met |
| Sense amplifier resolution from SE, 20 mV either way, drawn read path | at most 50 | 47.162 | ns | slow | 2.2344 | 47.162 | met |
| Sense amplifier input offset of the drawn amplifier, nominal devices, either sign | at most 2 |  | mV |  |  |  | not measured |
| XOR first node at mid-rail to SE at the column, RRBL ramped in 20 ns, drawn read path | at most 50 | 40.996 | ns | slow | 3.4276 | 40.996 | met |
| Sense amplifier output to Q at half VDD18, 10 fF and a kit buffer; the read budget's 35 ns | at most 35 | 360.6 | ns | fast | 10.528 | 360.6 | missed |

The rows that are missed or not measured stand in `signoff/pending` with
their reasons and best figures, and the attempts made on each are recorded in
`doc/failures.rst`. The VREF gap is 50 mV below VDD in every bench.

In the same run the whole macro wrote and read the checkerboard and its
inverse with zero errors at all five corners and calibrated in 9 clocks, and
the calibration chose three active dummies (k = 3) at every corner. Read
access in the critical column was 42.1 ns at typical, 239.4 ns at weak_pmos
and 278.0 ns at slow, and Q15 made one transition in each read at every
corner and in each of the 50 samples at slow. The model agrees with the
transistor column within 0.7 to 14.94% (14.94% at weak_nmos, against 15),
and its sense margin rule holds at every corner, by 7.2 mV at weak_nmos. The
weak-cell cross-check read wrong at fast (202 bits) and without error at the
other four corners. The extracted sense amplifier's offset, now sampled at
every corner, missed its row everywhere (the row's figure, the mean's size plus 3
sigma, was 26.8 mV at typical, 44.5 at fast, 59.2 at weak_nmos and 43.7 at
weak_pmos), and with mismatch its decisions
at 20 mV either way went wrong 5, 8 and 7 times in 40 at fast, weak_nmos and
weak_pmos (design failures 19, 24 and 25). The drawn amplifier's nominal
offset was 3.40 mV at typical and 4.80 mV at weak_pmos against 2 mV, and at
fast its decision was not monotonic near the offset. All three planted faults were caught: the
minimum-width read stack by the cell margin row, the skipped confirmation by
the controller bench, and the DICE gate slip by the seu_cell testbench (5 to
6 upsets a corner).

### 2.1 Figures from single-bench runs

The figures below come from `signoff sim` runs of single testbenches at the
commits named, with the drawn read path extracted and every other block as
its schematic. They include figures that the clean-clone run does not print
and the runs behind the changes of the last commits. The commits from
9fb7078 to d261ca3 had up-shifted wordline selects, which 218a4bb took out
again (design failure 22).

| Figure | Run | Value |
|---|---|---|
| Array standby leakage at fast, core and wells | standby, fast, 8b00ff1 | 15.94 uA, 3.1 nA of it from the wells (72.9 uA with the wells on VDD) |
| SE off ground at weak_nmos, nominal | rest_hold, weak_nmos, 9fb7078 | 14.3 mV (62 mV before the clamp and lift) |
| Cells lost through 10 us at 0.45 V, nominal | rest_hold, weak_nmos and fast, 9fb7078 | 0, smallest node split 449 mV |
| Resting level and cells lost at 0.45 V, 20 mismatch samples | rest_hold, weak_nmos and fast, 20 samples each, 192203f | worst resting level 46.45 mV at weak_nmos (a wordline) and 7.10 mV at fast; no cell lost |
| Sense amplifier offset, 3 sigma about the mean of 20 samples | sense_amp, typical and slow, 192203f | 26.83 and 22.56 mV, over the 20 mV limit (design failure 24) |
| XOR trip to SE at slow | sense_xor, slow, d261ca3 | 48.85 ns (46.9 ns before the SEN lift) |
| Sense amplifier resolution at slow | sense_amp, slow, d261ca3 | 47.16 ns |
| Read access at slow, critical column | column, slow, 9fb7078 | 277.4 ns, 0 errors, k_final 3 |
| Upset at weak_pmos | seu, weak_pmos, b386ea7 | 0 flips, 1 struck read wrong (design failure 21) |
| Model agreement, worst corner | model, weak_nmos, clean-clone run of 763b13a | 14.94% (8.80% at fast, 5.77% at typical) |
| Model sense margin at weak_nmos | model_cell, weak_nmos, 73d5f12 | 7.20 mV |
| Whole macro, every corner | macro, clean-clone run of 763b13a | 0 errors, 9 calibration clocks |
| Core current at typical | macro, typical, same run | 2.7226 uA (2.2017 uA at c562946, with only the wells changed) |

## 3. Use

The main job runs the whole macro with the start-up controller in the loop at
the typical corner (0.6 V, 27 C) and prints its error count, calibration
clocks and core current:

```
make macro
```

The tests (netlist structure, generated netlists up to date, the controller
harness in Icarus, the model's known answers and bad inputs) run with:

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
| `make controller-bench`, `make controller-reset` | the controller's self-checking bench and its reset test in Icarus |
| `make controller-flow` | the controller through the stock OpenROAD flow for sky130hd, timed at slow and fast |
| `make plots` | the read, write and calibration waveforms and the access plot of the datasheet |
| `make access-supply` | read access against supply at typical and slow, into `doc/records/`, outside CI (about 20 min) |
| `make error-probability SIGNOFF_ROOT=DIR` | the model's bit-error plot from the signoff run in the clone at DIR |
| `make datasheet-tables SIGNOFF_RUNS="..."` | the datasheet's tables from a signoff run of both configurations |

## 4. Sign-off

The project needs the `signoff` tool on the PATH. It runs the benches at the
five corners of the specification, with mismatch samples where a row asks for
them, and compares every figure with the locked limits in
`signoff/indigo_latch.limits.toml`. A second configuration,
`signoff/indigo_latch_read_path.toml`, checks the drawn read path: DRC, LVS,
extraction, one row for each leaf and the planted layout fault. `.ci/run`
runs both. Only a run whose last line reads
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
| `flow/` | OpenROAD flow script, configuration, constraints and corner timing of the controller |
| `model/` | Python model of bitline swing, bit-error probability and the sense margin rule |
| `benches/` | ngspice benches (seu_cell: two lone DICE cells under hold strikes, at which the DICE fault is aimed), their d_cosim drivers, the controller's Icarus benches, the model's block benches, the calibration cross-check and the crossings configuration |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, convergence runs, crossings, plots and records |
| `tests/` | tests, planted faults and test inputs |
| `tools/` | netlist generator, datasheet table generator, run-time table and plot scripts |

## 6. Run times

The clean-clone run of commit 763b13a took 54 minutes from the start of
`.ci/run` to its end (3213 s), 53 of them in the two sign-off runs; the
main configuration's rows took 3048 s and its planted faults 135 s. The CPU
time of the script and every process it started was 400 minutes user and 2
minutes system. Nothing else ran on the machine. The run before it, of
568aa1d, took 48 minutes and 352 CPU-minutes; the sense amplifier's offset
samples at every corner and its monotonic checks added the difference.

The same benches ran about twice as long in the clean-clone run of 2797bdd
(118 minutes, 889 CPU-minutes): boost, standby, model and model_cell, which
did not change between the two commits, took 1.7 to 2.2 times their present
time there. The machine of that run was slower, so a like machine would
take about 105 minutes for the present commit, over the 75 aimed at
(signoff/pending, ci_time). Against that run, the commits since cut the
macro deck's CPU by 30% (xtrtol 3), the column deck's by about 20% (xtrtol
2), the seu deck's by about 40% (device bypass) and the sense amplifier's
offset runs by 17% (each stops at its decision), and moved the DICE fault to
a testbench of two cells (Integration step of the benches, section 3).

The tables below are made by tools/run_times.py from that run's folders:
each run's wall time, from its deck to the last write of its log. It ran 8
simulations at a time on 8 cores, one ngspice thread each, so a run's CPU
time is close to its wall time. The five macro corners start first and set
the length of the whole.

Main configuration, `signoff/indigo_latch.toml`:

| Testbench | Runs | Shortest run (min) | Longest run (min) | Total (CPU-min) |
|---|---|---|---|---|
| macro | 5 | 27.6 | 31.3 | 145 |
| column | 55 | 1.0 | 2.3 | 74 |
| sense_amp | 105 | 0.4 | 0.9 | 69 |
| cross_cal | 5 | 6.0 | 6.3 | 31 |
| model | 5 | 3.5 | 5.6 | 23 |
| seu | 5 | 2.4 | 2.8 | 13 |
| rest_hold | 20 | 0.5 | 0.8 | 13 |
| boost | 5 | 1.8 | 2.0 | 10 |
| standby | 5 | 1.4 | 2.4 | 9 |
| model_cell | 5 | 0.6 | 1.4 | 5 |
| column_k | 5 | 0.5 | 0.6 | 3 |
| sense_xor | 5 | 0.3 | 0.4 | 2 |
| controller_flow | 1 | 1.3 | 1.3 | 1 |
| seu_cell | 5 | 0.0 | 0.0 | 0 |
| controller_reset | 1 | 0.0 | 0.0 | 0 |
| controller_bench | 1 | 0.0 | 0.0 | 0 |
| all | 233 | | | 397 |

Drawn read path, `signoff/indigo_latch_read_path.toml`, run beside it:

| Testbench | Runs | Shortest run (min) | Longest run (min) | Total (CPU-min) |
|---|---|---|---|---|
| sense_amp | 5 | 0.9 | 1.9 | 7 |
| up_shifter | 5 | 0.1 | 0.3 | 1 |
| precharge | 5 | 0.0 | 0.0 | 0 |
| all | 15 | | | 8 |
