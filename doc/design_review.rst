=================
Design review
=================

The plan was reviewed before any circuit existed, by reading and hand
calculation, against the specification and the locked limits. The table
below keeps each fault with the case that showed it, its severity, the fix
that is in the design and the bench run that covers it. Rows R11 and later
come from a second review of the plan.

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
     - xor_trip bench at every corner, row calibration_drift (listed in
       signoff/pending).
