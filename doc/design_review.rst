=================
Design review
=================

The plan was reviewed before any circuit existed, by reading and hand
calculation, against the specification and the locked limits. The table
below keeps each fault with the case that showed it, its severity, the fix
that is in the design and the bench run that covers it. Row R11 comes from a
second review of the plan. Rows R12 to R21 come from a review of the first
whole circuit, which reran its own benches with more nodes saved and a finer
step; R18 to R21 come from a hand-calculation review of the revised read
budget. Rows R22 to R31 come from a review of the redesigned read path (the
one-gate wordline, the shared SEN line, the integrating sense amplifier with
its NOR latch, the check word and the drawn read path) that read only the
specification and the changed plan and worked by hand calculation. Rows
R36 to R50 come from a review of the built macro at every corner under
mismatch, with single-cell and column runs, and from a hand-calculation
review of the revised plan that followed it; only the rows that this
design answers so far are kept here, and the others stand in the pending
list. Where a bench was then run to answer a row, the row names the run and
its figure; the rest are open and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At weak_nmos about 33 off LVT PMOS on the floating VBST leak 3.5 uA or
       more; the boost is gone in tens of ns and the write fails.
     - blocker
     - Every PMOS that must be off on VBST has its gate at VDD18. The wwl_driver
       and the boost switch take VDD18-level gates; no level shifter sits in
       the VBST domain.
     - boost bench at every corner, row boost_droop (VBST at the peak, at the
       last node flip, and droop); macro bench.
   * - R2
     - With 0.42 um read devices and one step of calibration margin, 10 to 18%
       of macros misread a cell other than the check word; a column bench that
       scores its own check cell cannot see it.
     - blocker
     - Read stack of 1 um. The column bench calibrates on word 15 and scores
       word 0, with the other fourteen cells and word 0 itself first written
       to the value that leaks onto RBL.
     - column bench at slow, 50 samples (rows column_mismatch and write_flip).
       The model's error probability over 256 cells is not built yet.
   * - R3
     - An off minimum precharge PMOS at weak_nmos leaks 0.4 to 0.8 of a read
       stack onto RBL and RRBL, stalling k = 1 and halving the swing.
     - blocker
     - Precharge devices take PCH_N, which swings to VDD18.
     - column_k bench at weak_nmos, k swept from 1 to 4 (SE time and RBL swing).
   * - R4
     - A level shifter inside VBST cannot flip against a boosted PMOS; the WWL
       stays high while the latches reopen and the next word's data is written.
     - major
     - wwl_driver gates come from VDD18. The plate falls first, the switch
       closes after it, and the latches reopen from SWN, a copy of the write
       select path, through four gates. WBL and WBLB are always driven.
     - macro bench at every corner (checkerboard fill, wwl_fall_ns and
       wbl_change_ns).
   * - R5
     - A precharged latch resets both outputs high, which would turn on both
       up-shifter pull-downs in every precharge phase and erase Q.
     - major
     - Sense amplifier outputs are inverted inside the sense_amp, so both
       up-shifter inputs are low in reset and the shifter holds Q.
     - macro bench: Q is checked after every write that follows a read and
       after an idle cycle.
   * - R6
     - Paths of four to six gates were budgeted as one or two, giving 250 to
       315 ns of read access at slow.
     - major
     - Budget by gate count, address decoded in the precharge phase, one SE
       driver stage.
     - column bench at slow: access_ns and the per-stage delays.
   * - R7
     - The first estimate of CI time was too low for about 25,000 unknowns.
     - major
     - Both long benches are timed and the figures recorded.
     - README, run times of the macro and column benches.
   * - R8
     - A strike on the read node shortly before SE can discharge the RBL of a
       1-read and give wrong read data without flipping the cell.
     - major
     - The seu bench strikes X1 at four times across the sense window and
       prints read_errors beside flips.
     - seu bench at every corner (row upset on flips; read_errors printed).
   * - R9
     - If only k = 1 passes, CAL_FAIL rises after about 16 clocks and a
       cal_clocks of 16 would pass the 64-clock row.
     - minor
     - cal_clocks is printed only when CAL_DONE rises with CAL_FAIL low.
     - macro bench; controller test in Icarus with a stand-in that passes only
       at k = 1.
   * - R10
     - Two off LVT PMOS in each of 288 cells leak about 25 uA at fast against
       1 uA.
     - minor
     - Printed as unmet; it gates nothing.
     - standby bench at fast.
   * - R11
     - A die calibrated at one end of the temperature or supply range and read
       at the other keeps RSEL, while the XOR trip moves: with a PMOS-heavy
       XOR the RRBL drop at the trip at fs shrank from 130 mV at 0.66 V to
       60 mV at 0.54 V, so the RBL swing at SE halves and weak cells misread
       with CAL_DONE high.
     - major
     - The XOR input that sees RRBL is three stacked 0.84 um PMOS against an
       8 um NMOS, which removes most of the temperature shift. The drop still
       follows the supply, and the smallest over the largest drop is 0.60 at
       weak_nmos and 0.69 at fast against the 0.75 that one calibration step
       buys. Still open at those corners.
     - sense_xor bench at every corner, row calibration_drift (listed in
       signoff/pending); cross_cal bench at every corner, row
       calibration_held.

   * - R12
     - With no largest step, the seu bench at typical let word 0 lose its 1
       inside one 14 ns step when WBL returned to 0, so every later hold-1
       and read-1 strike hit a cell holding 0 and row upset still passed.
     - blocker
     - Every transient names its largest step, with gear integration, chosen
       by a run at a quarter of it. The seu bench checks the four nodes
       before every strike and every unstruck read, and prints flips only
       when no such check failed.
     - Convergence runs in doc/convergence.rst; seu bench at every corner
       (row upset, bench_errors).
   * - R13
     - At slow, k = 4, RWL rose 106 ns after the falling edge and SE 290 ns,
       the sense amplifier output 440 ns; RBL was fully discharged at SE for
       every k, so calibration changed nothing.
     - blocker
     - One wordline gate after CLK; XOR driving one NMOS gate onto a shared
       SEN line that falls through NMOS; an SE inverter in each column; an
       integrating pair into a NOR latch as the sense amplifier.
     - column bench at slow (read_access, column_mismatch with 50 samples);
       column_k at every corner.
   * - R14
     - Calibration at one end of the temperature and supply range and a read
       at the other with RSEL held had never been simulated.
     - major
     - The cross_cal bench calibrates at 0.66 V and 70 C and reads a weak
       cell at 0.54 V and 0 C, and the reverse, at each process corner.
     - cross_cal bench at every corner, row calibration_held.
   * - R15
     - The read strikes fell at fixed times, 10 to 200 ns after the falling
       edge, and missed the sense window at slow.
     - major
     - A first, unstruck run of each corner times RWL, SE and the sense
       amplifier output, and X1 is struck at the RWL rise, halfway to SE,
       just before SE and during resolution.
     - seu bench at every corner (row upset; read_errors printed).
   * - R16
     - CI took 47 minutes against the 30 aimed at, and five decks ran two
       threads each.
     - major
     - One thread in every deck; largest steps taken from the convergence
       runs; saved nodes limited to the measured ones.
     - README run-time table from the clean-clone run.
   * - R17
     - make test in a fresh clone stopped at "No module named pytest".
     - minor
     - make test builds a virtual environment under build/ from
       requirements.txt.
     - make test in a clean clone with an empty HOME (.ci/run).
   * - R18
     - At weak_pmos the PMOS-driven edges after the trip add more RBL swing
       than one step of k.
     - major
     - The trip-to-SE path has two PMOS edges (the XOR half and the column
       SE inverter), each driving one light load; the shared line falls
       through NMOS.
     - column_k at every corner, row replica_swing_growth (unmet at
       weak_pmos and fast, listed).
   * - R19
     - A nominal check word passes at k = 4 at every corner, so calibration
       is idle, and the weak cell misreads at weak_nmos.
     - major
     - Word 15 is dice_check, whose four-device read stack carries 0.46 to
       0.49 of the nominal stack at every corner, under the 0.55 of a cell
       3 sigma weak. The VREF gap stays at 50 mV.
     - column bench (k_final); cross_cal bench with the weak cell. The
       model's margin over 256 cells is not built yet.
   * - R20
     - A replica 2 sigma fast takes the margin at slow.
     - major
     - The XOR's 14 um NMOS loads RRBL and sets the replica ratio; the weak
       cell is read at the final setting in cross_cal.
     - column_mismatch at slow (50 samples); the model's margin row is not
       built yet.
   * - R21
     - Rows in ns at slow can all pass while the swing the replica buys per
       step of k vanishes at other corners.
     - major
     - Row replica_swing_growth: the RBL swing at SE grows by at least 15%
       from k = 4 to k = 3 at every corner.
     - column_k at every corner (unmet at weak_pmos and fast, listed with
       its attempts).
   * - R22
     - At weak_nmos the off 4 um PMOS of each unselected read wordline gate
       leaks more than its SB NMOS sinks, so unselected wordlines float up
       and their read stacks pull down a line that should stay high.
     - blocker (by hand)
     - None needed. The SB NMOS is 2 um and holds the line in its linear
       region; unselected RWL1 and RWL5 and an unselected dummy wordline
       stayed at 23 mV through the access phase (column bench at
       weak_nmos, schematic, nodes added to a copy of the deck).
     - column bench at every corner (row column_corners).
   * - R23
     - The first XOR node rises only once RRBL is near ground, so SE comes
       long after the replica crosses mid-rail and the swing per step of k
       is small at weak_pmos.
     - major
     - Open. Trip to SE is 46.9 ns at slow with the 14 um SEN drivers
       (sense_xor bench, extracted read path, row xor_trip_to_se at most
       50 ns, clean-clone run of 85fe341); the swing growth is unmet at
       weak_pmos and fast.
     - column_k at every corner (row replica_swing_growth, listed).
   * - R24
     - With a 50 mV gap, 3 sigma of offset and the weak cell leave no
       margin at weak_nmos; the falling drain on the RBL side kicks about
       10 mV onto the floating RBL, and an undecoupled VREF kicks harder.
     - major
     - Open. The offset is sampled with floating RBL and REFL precharged
       through their own devices (sense_amp bench, 14.7 mV 3 sigma at
       typical, extracted, clean-clone run of 85fe341); kickback is not
       measured on its own and the margin rule over 256 cells waits for
       the model.
     - sense_amp bench (row sense_offset); cross_cal at every corner (row
       calibration_held).
   * - R25
     - In reset the NOR latch outputs are held low by 1 um NMOS against a
       leaking 2 um PMOS, so at weak_nmos they may sit at 0.3 to 0.4 V;
       at weak_pmos an early recovery of DA may pulse OUTB high.
     - major
     - None needed for the first case: with the 1.3 um latch NMOS and
       3 um PMOS, OUT and OUTB sat at 54 mV between decisions (up_shifter
       bench at weak_nmos, extracted, nodes measured in a copy of the
       deck). The second case is not tested under
       mismatch; without mismatch Q holds at every corner.
     - up_shifter bench (figure hold_mv) at every corner.
   * - R26
     - Calibrated at fs, 0 C and 0.66 V and read at 70 C and 0.54 V, the
       weak cell keeps about 0.91 of its needed swing.
     - major
     - cross_cal now also calibrates at 0.66 V and 0 C and reads at 0.54 V
       and 70 C, and the reverse. At weak_nmos that case read the weak cell
       right with 66.7 mV of RBL swing at SE (schematic), 17 mV over the
       VREF gap.
     - cross_cal (row calibration_held) at every corner, four ways.
   * - R27
     - Dummy wordlines made from RSEL alone would fire on writes and idle
       cycles.
     - major (as written)
     - None needed. Every dummy wordline select is qualified by READB in
       phase_control.
     - macro bench, which reads after writes and idle cycles.
   * - R28
     - The check word's own spread (four-high stack) lets 10 to 15% of
       check cells read easier than a cell 3 sigma weak.
     - minor
     - Closed by the model. The check word's median cell passes at k = 4,
       the first setting tried, at every corner, end of the range and
       supply from 0.50 to 0.70 V, so no check cell can move the final
       setting above k = 3, and the margin rule over the 256 cells holds
       at k = 3 (7.0 mV at weak_nmos, 13.6 to 26.5 mV elsewhere; model
       testbench, commits ed960da and 02915be).
     - column_mismatch at slow (50 samples); model testbench (row
       sense_margin) at every corner.
   * - R29
     - At weak_nmos the SE inverter's off PMOS lifts SE in precharge, and
       the reset PMOS gated at VDD leak into DA and DB.
     - minor
     - SE sits at 62 mV in precharge at weak_nmos (sense_amp bench,
       extracted); no wrong decision follows.
     - sense_amp bench at every corner (row sense_decision).
   * - R30
     - The read path draws about 0.55 uA against its 0.40 uA share of the
       current budget.
     - note
     - The whole macro draws 2.53 uA against 3 uA.
     - macro bench at typical (row core_current).
   * - R31
     - CLK reaches the core NOR gates at VDD18.
     - note
     - Recorded: the gates are core-supply gates, and a 1.8 V gate keeps
       their NMOS hard on in precharge.
     - macro bench.
   * - R32
     - Read access under mismatch is not a row; only the nominal run at
       slow is held to 300 ns.
     - major
     - Open. In the 50 mismatch samples of the column bench at slow, read
       access reached 333 ns and 5 samples were over 300 ns, all reading
       without error (clean-clone run of 85fe341). Listed in the pending
       list.
     - column_mismatch at slow (50 samples), access_ns.
   * - R33
     - At weak_nmos the sense amplifier offset is not sampled.
     - major
     - Open. The model testbench finds a sigma of 14.0 mV at weak_nmos
       against about 6 mV at typical and slow, a bit-error probability of
       2e-4 for a read of 0 and a 54% chance of one wrong cell in 256,
       nearly all of it in word 15, the weakened check word, which is also
       a user word (design failure 19). Listed in the pending list.
     - model testbench at every corner (32 amplifiers).
   * - R34
     - The wordline gate's 1 um NMOS holds a deselected-by-clock wordline
       against two 4 um LVT PMOS.
     - minor
     - At weak_nmos in precharge, a dummy wordline whose select is low
       rests at 0.17 V at 0.54 V and at 0.40 V at 0.50 V, where SE then
       rises in precharge and no read is made. The specified range starts
       at 0.54 V, where the read holds.
     - model testbench, replica timing at each supply.
   * - R35
     - The cells' netlist of the main configuration defines up_shifter more
       than once, and ngspice keeps the first definition.
     - note
     - The first is the extracted up_shifter, so the WWL drivers' level
       shifters also simulate as the drawn cell, with its wiring
       capacitance. It passes LVS against the schematic, so the circuit is
       the same; the crossings record calls the copies identical only where
       nothing is extracted.
     - every testbench of the main configuration (ngspice warning
       "redefinition of .subckt up_shifter, ignored").
   * - R36
     - At weak_nmos the column SE inverter is a ratioed circuit: SE rests at
       62 mV in precharge nominally, and in one column sample it rested at
       0.30 V, the calibration ended in CAL_FAIL and both reads were wrong.
     - blocker
     - SE is clamped to ground by PCH, a VDD18-level signal, through
       precharge and idle cycles, and PCH_N lifts the floating SEN about
       30 mV over VDD as a read starts (design failure 22). The column
       bench prints k_final only after a calibration that passed, and
       cal_fail in every run. Its mismatch samples at weak_nmos are not in
       CI yet, for CI time (pending list).
     - rest_hold bench at weak_nmos and fast, 10 samples each in CI and 20
       in single-bench runs (row resting_level).
   * - R39
     - At weak_nmos the reset PMOS on DA and DB, their gates at VDD, leak
       into the integrating nodes, and the offset was sampled at typical
       and slow only, with no check that a decision is monotonic in the
       input.
     - major
     - The offset is sampled at every corner, and the search checks the
       decision at both ends of its range and 2 mV either side of the
       offset, printing the offset only when all four are right. A cell
       with its reset PMOS on PCH_N, 1.2 V beyond the rail, and a stronger
       NOR latch was tried on the schematic and drawn, but the drawing
       missed the resolution row at slow, so it is not in the product
       (design failures 19 and 25; pending list).
     - sense_amp bench at every corner with 20 samples (rows
       sense_offset, sense_decision_mismatch and sense_monotonic).
   * - R43
     - CI took 103 minutes on 8 cores (692 CPU-minutes) against the
       120-minute limit, with no room for more mismatch corners or a drawn
       column.
     - major
     - The macro, column and model testbenches were cut in CPU time, the
       read-stack fault moved to a short model testbench (model_cell), and
       the runs that take longest start first. The macro and column decks
       run with device bypass, which took a quarter off their CPU time and
       moved no figure by more than 1.4%. The macro deck runs at xtrtol 3,
       which took 30% off its CPU time and moved no row's figure by more
       than 1.6%, and the seu deck with bypass; the sense_amp bisection
       runs stop once decided (Integration step of the benches, section 3).
       The DICE gate-slip fault is aimed at the seu_cell testbench (row
       upset_cell, two lone cells under hold strikes, a second a corner)
       instead of the whole seu testbench. CI still takes more than 75
       minutes (pending list, ci_time). The README's run-time table is made
       by tools/run_times.py from the clean-clone run.
     - README run-time table.
   * - R45
     - Q is scored only at the next rising edge, so a glitch on Q in a read
       would pass every row; at fast the losing sense amplifier output
       rises to 0.37 V in the first decision.
     - minor
     - The column bench counts Q15's transitions through mid-VDD18 in the
       read of 0 and the read of 1 and prints the larger count as q_edges.
     - column bench at every corner (row q_single_edge) and in its 50
       mismatch samples at slow (row q_single_edge_mismatch), at most one.
   * - R47
     - Widths cannot give every ratioed core gate ten times more on current
       than leakage at weak_nmos under mismatch without breaking the core
       current row.
     - major
     - SE is held by a 1.8 V clamp and the SEN lift, so no width was added.
       The wordline gates keep their ratio and rest 23 to 37 mV up at
       weak_nmos, inside the 50 mV rule; up-shifted selects held them at
       2 mV but made every clocked run about 40% longer (design failure
       22). The NOR latch
       outputs of the sense amplifier are storage nodes and are judged by
       the up-shifter's held Q; the DICE cells by the low-supply hold.
     - rest_hold bench (rows resting_level and low_supply_hold).
   * - R48
     - The SE path must rest at its rail, stay fast after the trip and carry
       a lighter RRBL, and these pull against each other.
     - major
     - The clamp releases with the access phase, and the SEN lift bounds SE
       before the trip at about 2 ns more trip-to-SE delay at slow. A lighter
       RRBL is not part of this design.
     - sense_xor bench at every corner (row xor_trip_to_se); rest_hold
       bench.
   * - R49
     - The runs that the plan keeps already add up to 490 to 690 CPU-minutes
       before the new mismatch samples.
     - major
     - The same cuts as R43; every run's time is measured and listed.
     - README run-time table.
   * - R50
     - At weak_nmos a dice_cell with its wells on VDD loses its data below
       about 0.46 V, and the array leaks 72.9 uA at fast.
     - major
     - The cells' PMOS wells are on VDD18 through the VNW port (design
       failure 20). The slower PMOS recovery after a strike at weak_pmos
       makes one struck read wrong there without flipping the cell (design
       failure 21).
     - standby and seu benches at every corner; rest_hold bench at
       weak_nmos and fast (row low_supply_hold).
   * - R51
     - The model's sense amplifier offsets are below the sense_amp
       testbench's at every corner (weak_pmos sigma 7.05 against 12.1 mV,
       both extracted, at 763b13a), so the model's weak_pmos
       bit-error figures do not hold.
     - note
     - Datasheet narrowed (sections 1, 6).
     - sense_amp bench.
