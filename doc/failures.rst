=====================
Design failures met
=====================

Each entry names the failing case, its cause and the fix that is in the
design now. Every figure is from the schematic unless the entry names the
extracted read path, simulated in ngspice with the kit's continuous models
through `signoff sim` at the corner named. Entries 1,
4 and 5 were found with short block decks that are not kept in the project;
entries 2 and 3 with the boost bench, entries 6 and 7 with an XOR trip bench
that the sense_xor bench has since replaced and with the column bench, entry
8 with the macro bench.

1. Up-shifter could not flip at slow
====================================

Case
   With cross-coupled ``pfet_01v8`` pull-ups of W = 0.42 um and L = 8 um and
   4 um pull-downs, the shifter never flipped at slow (ss, 0.54 V, 1.62 V,
   0 C) and drew 1.5 uA from VDD18 in the fight.

Cause
   A 0.54 V gate gives the LVT pull-down about 1.5 uA at slow, while the long
   PMOS at full 1.62 V overdrive still gives 0.76 uA, and more at fs. Making
   the cross-coupled devices longer added about 30 fF of gate to each latch
   node and slowed the opposite edge to 90 ns.

Fix
   The current limit moved into a separate PMOS with its gate at ground, in
   series with a short cross-coupled device, so the large gate does not
   switch. The limiter is now 12 um long, and each pull-down is three 2.5 um
   fingers (7.5 um). Narrower fingers lose over a third of their current at
   fs and 0 C in the kit's models, and three keep the gate load on the sense
   amplifier's outputs below that of the earlier 10 um. Both edges now take
   1 to 40 ns over the five corners and at most 28 ns at weak_nmos and 0 C.

2. Stacked NMOS gates lost against PMOS leakage at weak_nmos
=============================================================

Case
   At weak_nmos (fs, 0.54 V, 70 C) the write window out of a NAND3 reached
   only 0.45 V, and no write wordline rose.

Cause
   In the fs section an off LVT PMOS leaks about half the on current of an
   LVT NMOS. Three minimum PMOS in parallel out-leaked a stack of three NMOS.

Fix
   All core logic is NOR-based: parallel NMOS pull down against stacked PMOS,
   which also leak less. Row gates take active-low predecode lines and an
   active-low enable. The SE driver is not skewed beyond equal widths, since a
   wider PMOS would leak SE high at the same corner.

3. Bootstrap overshoot and charge sharing at fast
=================================================

Case
   At fast the boosted supply peaked at 1.22 V and sank to 1.13 V within the
   access phase, a droop of 14% of VDD against 10%.

Cause
   The bottom plate rose before the selected write wordline had been charged,
   so the plate lifted a lightly loaded VBST which then shared its charge with
   the wordline.

Fix
   The switch is opened from a copy of the write-select path, so the wordline
   is charged to VDD through the closed switch first and the plate rises after
   it. Droop is now under 1.3% of VDD at every corner.

4. Sense amplifier kickback read a 0 as a 1
===========================================

Case
   At typical, a read of 0 with the RBL at VDD and VREF 50 mV below came out
   as 1.

Cause
   When SE rises, the tail node of the input pair falls and couples through
   the gate of the RBL input device. RBL, about 34 fF and floating, dropped
   by 80 mV before the latch had decided, while VREF, held by the bench
   source, did not move. A slow SE edge made it worse.

Fix
   Each column samples VREF onto a reference line (REFL) through a precharge
   device in the precharge phase. REFL floats in the access phase with a MIM
   capacitor that matches RBL, so the kickback moves both inputs alike. The SE
   driver was widened to 4 um and the sense amplifier tail set to 4 um.

5. DICE cell powered up into a fourth stable state at fast
==========================================================

Case
   With 0.84 um storage NMOS, every cell that powered up at fast (ff, 0.66 V,
   70 C) settled with all four nodes at 0.47 V and drew 2 uA, 0.52 mA for
   the array.

Cause
   The symmetric point of a DICE latch is stable when the loop gain there is
   below one. With the strong LVT PMOS the nodes sit high, where the PMOS is
   in its linear region and its output conductance outweighs both
   transconductances.

Fix
   The storage NMOS went to 1.26 um. The symmetric point is then unstable at
   every corner and each cell falls into a 0 or 1 from the supply ramp.

6. Sense enable trip moved with temperature and supply
======================================================

Case
   With the first XOR (two stacked minimum PMOS against a 1 um NMOS at the
   RRBL input) the RRBL drop at the SE trip at weak_nmos was 62 mV at 0.54 V
   and 0 C and 138 mV at 0.66 V and 70 C; the smallest over the largest drop
   was 0.45 there and 0.65 at typical.

Cause
   At fs the LVT PMOS is up to 56 times stronger than the NMOS, so the XOR
   tripped just under VDD, where the trip depends strongly on the ratio of the
   two devices, which changes with temperature, and on the supply.

Fix
   Three stacked 0.84 um PMOS against an 8 um NMOS at the RRBL input. With
   minimum devices there the SE edge came 70 ns later at slow and every
   calibration trial there read too late, so the stage was widened twice
   over. The temperature shift is now small at every corner; the supply shift
   remains (ratio 0.60 at weak_nmos and 0.69 at fast, against 0.75), and the
   row calibration_drift stays open there.

7. Calibration read too late at slow
====================================

Case
   With minimum PMOS in the XOR stack of entry 6, the column bench at slow
   (0.54 V, 0 C) saw SE rise 350 to 450 ns after the falling clock edge and
   Q15 move after the next rising edge, so every calibration trial failed
   (errors 103, k_final 1).

Cause
   Three stacked 0.42 um LVT PMOS charge the XOR's first node with about
   0.1 uA at slow.

Fix
   The stack and its NMOS were doubled in width, and the MIM capacitor that
   had been added to RRBL to set the replica ratio was removed, since RBL is
   fully discharged by SE at typical in any case. Calibration now ends at
   k = 3 in 9 clocks at slow; read access there is still 499 ns against
   300 ns, listed as unmet.

8. Co-simulation time reversal voided the macro run
===================================================

Case
   The first typical macro run printed "time reversal in Icarus Shim VPI" four
   times around rising clock edges, and a run with any ngspice error is void.

Cause
   ngspice rejected analog steps of a few picoseconds after the Verilog side
   had already run to the end of them; the shim cannot step back and reports
   any rollback longer than one Verilog tick, which was 1 ps.

Fix
   The bench drivers use a 1 ns time precision, so such rollbacks stay inside
   one tick. Pins still follow CLK within 0.4 ns.

9. A cell flipped inside one integrator step
============================================

Case
   In the seu bench at typical, word 0 was written with 1 and then lost it
   in one 14 ns step when WBL returned to 0, with its write wordline at 0 V.
   Every later hold-1 and read-1 strike hit a cell that held 0, 12 of 31
   reads were wrong, and the upset row still passed.

Cause
   The transients gave no largest step, so ngspice stepped by up to the
   print step (20 ns) with the trapezoidal rule, and the bench counted only
   changes across a strike, never the state that a strike should find.

Fix
   Every transient names its largest step and runs with gear integration,
   and each step size was chosen by a run at a quarter of it (doc/convergence.rst).
   The seu bench checks the four nodes before every strike and the data of
   every unstruck read, and prints flips only when none of those checks
   failed.

10. Read access of 499 ns at slow
=================================

Case
   At slow (0.54 V, 0 C), k = 3, RWL rose 106 ns after the falling clock
   edge, SE 290 ns and the sense amplifier output 440 ns, and RBL was fully
   discharged at SE for every k, so calibration changed nothing.

Cause
   Five gates followed the falling edge to the wordline, two of them behind
   three stacked PMOS and one a 2 um driver into 20 row gates. The XOR's
   first node needed RRBL near ground, the SE driver charged 16 sense
   amplifier tails from one PMOS, and the sense amplifier's three-high NMOS
   stack regenerated against 0.42 um PMOS loads.

Fix
   The row and dummy selects settle in the precharge phase and the wordline
   rises from CLK through one gate (12 ns at slow). The XOR drives one NMOS
   gate, which pulls a shared SEN line low, and each column makes its own SE.
   The sense amplifier is an integrating pair into a cross-coupled NOR latch
   (36 ns at slow). Read access at slow is 210 ns (column bench, schematic).

11. Sense amplifiers that regenerated too slowly at 0.54 V
==========================================================

Case
   In the sense_amp bench at slow, a latch isolated from RBL and REFL by
   PMOS pass devices had not resolved a 20 mV input after 110 ns, and a
   double-tail amplifier with an NMOS-held second stage decided by its own
   mismatch in 4 of 8 samples (offsets beyond 40 mV).

Cause
   The isolated latch starts near the line voltages, where its NMOS have no
   overdrive at slow and its PMOS are off. In the double-tail amplifier the
   second stage was powered before the first stage moved, and at slow its
   PMOS tail outdrives the NMOS that should hold its outputs low.

Fix
   The second stage is a cross-coupled pair of NOR gates driven by the first
   stage's two integrating nodes. It compares the times at which they fall,
   holds no ratioed fight at any corner, and leaves both outputs low in
   reset. The offset is 6.4 mV sigma at slow (20 samples, schematic).

12. Critical-column wordlines slower than the dummy wordlines
=============================================================

Case
   In the critical-column netlist at weak_pmos, RWL0 reached 0.35 V when the
   dummy wordlines were at 0.5 V, so the replica started before the cell it
   stands for.

Cause
   The fifteen columns left out of the critical netlist loaded each RWL as a
   linear capacitor of their gate capacitance in inversion, while the dummy
   wordlines were loaded by real gates, whose capacitance below threshold is
   much smaller.

Fix
   The generator loads each RWL and the SEN line with the devices of the
   fifteen missing columns. The write wordlines and PCH_N keep capacitors.

13. Standby array left at the DICE symmetric point
==================================================

Case
   With gear integration the standby bench at fast gave 561 uA for the
   array, against 64 uA with the trapezoidal rule.

Cause
   The cells powered up with all four nodes rising alike and, with no
   mismatch and a damping integrator, stayed at the symmetric point, where
   each draws about 2 uA. A real cell leaves it within nanoseconds.

Fix
   The standby bench writes a checkerboard into every row before it
   measures, so each cell holds data as it would in use (70 uA at fast).

14. SE lifted by PMOS leakage at weak_nmos
==========================================

Case
   With a 3 um PMOS and a 0.42 um NMOS in the column SE inverter, a read of
   1 at weak_nmos returned 0.

Cause
   At weak_nmos (fs, 70 C) the off PMOS leaked more than the NMOS could sink,
   so SE sat partway up in the precharge phase and the first stage of the
   sense amplifier drifted before the read.

Fix
   The inverter is 1.5 um over 0.84 um; SE sits at 62 mV in the precharge
   phase at weak_nmos (sense_amp bench, extracted sense amplifier).

15. RBL swing that does not grow with one calibration step
==========================================================

Case
   The RBL swing at SE should grow by at least 15% when the replica goes from
   four active dummies to three. In the column_k bench it grew by 0% at
   weak_pmos and by 10 to 12% at fast, while slow, typical and weak_nmos gave
   16 to 24% (schematic, then the extracted read path).

Cause
   At weak_pmos (sf, 0 C) the first XOR stage charges its node through a
   two-high PMOS stack that conducts only once RRBL is near ground, and RBL,
   discharged by strong NMOS, is already at 0 V when the trip comes. At fast
   RBL falls about 100 mV/ns and the read stack leaves saturation before SE,
   so the swing gained after the trip is as large as the swing at the trip.

Attempts
   Three XOR and SE-inverter sizings were run at every corner in the column_k
   bench (schematic):

   ==================================================  =========  ====
   XOR stack, XOR NMOS, SEN pull-down, SE inverter     weak_pmos  fast
   ==================================================  =========  ====
   3 um, 14 um, 10 um, 1.5/0.84 um (the design)        1.00       1.12
   4 um, 20 um, 10 um, 2/0.42 um, 20 fF more on RBL    1.16       1.18
   4 um, 20 um, 12 um, 1.5/0.84 um, 40 fF more on RBL  1.05       1.14
   ==================================================  =========  ====

   The second was run while the critical-column netlist still loaded each
   RWL with linear capacitors (entry 12), which delayed RBL against the
   replica. It met both corners there, but its 0.42 um SE inverter NMOS is
   open to the leakage of entry 14, so it was not kept. Extra
   capacitance on RBL lowers the swing at weak_nmos, where calibration needs
   it most.

Fix
   None yet. The row stays listed as unmet with its best figures.

16. Up-shift delay at slow and weak_pmos
========================================

Case
   The read budget gives the up-shifter 35 ns from the sense amplifier's
   output at mid-VDD to Q at mid-VDD18. The first drawn up-shifter (10 um
   pull-downs in four 2.5 um fingers, 8 um limiters) took 46 ns at slow and
   97 ns at weak_pmos (up_shifter bench, extracted read path).

Cause
   Q falls only after X has been pulled down against its limiter, and the
   pull-down's gate is the OUTB node of the sense amplifier's NOR latch,
   which rises through two stacked PMOS and at weak_pmos (sf, 0 C) reaches
   only 0.42 V some 40 ns after mid-VDD. The 10 um pull-downs loaded that
   node with about 30 fF of gate.

Attempts
   Each sizing was run in the up_shifter bench. The first two were run on
   the schematic, the third and fourth drawn and extracted; the fourth is
   the design.

   =====================================================  =====  =========  ===============
   Change                                                 slow   weak_pmos  weak_nmos, 0 C
   =====================================================  =====  =========  ===============
   Output inverter NMOS 0.65 to 2 um (schematic)          33.7   56.5
   Pull-downs 6 um, limiters 8 um (schematic)             26.9   34.2       58.6
   Pull-downs four 1.5 um fingers, limiters 12 um         41.8   63.9       171.5
   Pull-downs three 2.5 um fingers, limiters 12 um        42.8   75.0       35.5
   =====================================================  =====  =========  ===============

   The skewed output inverter changed nothing, since the time goes into
   the fall of X. Smaller pull-downs against the same limiter lose the
   fight at fs and 0 C, and 1.5 um fingers carry far less current there
   than one 6 um device, which the schematic could not show until it drew
   the fingers as separate devices.

Fix
   Three 2.5 um pull-down fingers against 12 um limiters keep the
   strength ratio of the first design at weak_nmos and 0 C and cut the
   load on the latch by a quarter. With the wider NOR latch of entry 17
   the drawn shifter takes 38 ns at slow and 51 ns at weak_pmos, so the
   row stays unmet there. At fast the losing output of the sense
   amplifier rises to 0.37 V in the first decision of the bench, past the
   mid-VDD level that the delay is timed from, and the row reads 361 ns;
   Q itself follows the winning side.

17. Sense amplifier resolution and offset on the drawn layout
=============================================================

Case
   The drawn sense amplifier (6 um pair in 1.5 um fingers, 4 um tail, NOR
   latch of 2 um PMOS and 1 um NMOS) resolved a 20 mV input in 55.7 ns at
   slow against 50 ns, and its offset over 20 samples was 24.0 mV 3 sigma
   at slow and 26.2 mV at typical against 20 mV (sense_amp bench,
   extracted).

Cause
   With mismatch kept on one group of devices at a time (typical, a copy
   of the deck), the input pair gave 6.3 mV sigma, the NOR latch 3.6 mV,
   precharge, XOR and up-shifter together 1.3 mV and the reset PMOS
   1.0 mV. The 4 um tail set a slow integration, and the drawn wiring on
   DA, DB and the outputs added the rest of the time.

Attempts
   Resolution in ns and offset as 3 sigma of 20 samples in mV:

   ============================================================  ===========  ====  ====  =====  ====
   Change (widths in um)                                         View         Slow  Slow  Typ.   Typ.
                                                                              res.  3 sd  res.   3 sd
   ============================================================  ===========  ====  ====  =====  ====
   Pair 8, tail 10, NOR PMOS 3                                   schematic    36.0  16.1  5.33   17.5
   The same drawn with 2 um pair fingers                         extracted    49.7  16.4  6.73   20.2
   Pair 10, tail 12, input PMOS at output, latch NMOS 0.6        extracted    47.4  11.4  6.81   13.7
   Pair 8, tail 12, input PMOS at output, NOR PMOS 3, NMOS 1.3   extracted    48.6  13.1  6.84   15.3
   ============================================================  ===========  ====  ====  =====  ====

   The third held both outputs at 0.3 V in reset at weak_nmos, where the
   input PMOS leaks past a 0.6 um NMOS, and read both values wrong there.

Fix
   The fourth sizing, drawn with a common-centroid pair of four 2 um
   fingers each and a 16.98 um cell inside the 17.3 um pitch. With the
   up-shifter of entry 16 as its load it resolves in 47.6 ns at slow, and
   its offset is 13.3 mV 3 sigma at slow and 15.0 mV at typical
   (sense_amp bench, extracted). The wider tail loads SE, and the trip to
   SE in the sense_xor bench at slow grew from 48.8 to 52.3 ns against
   50 ns (extracted). The SEN drivers of sense_xor went from 10 to 14 um,
   which brought it to 46.9 ns; a sweep of the extracted netlist had shown
   that a narrower tail (8 um, 50.5 ns) or a wider SE inverter (2.5 um,
   54.0 ns, from its added load on SEN) would not.


18. Model swing at weak_nmos
============================

Case
   The model's RBL swing at SE is within 0.7 to 9.2% of the transistor
   column at typical, slow, fast and weak_pmos, and 15.1% over it at
   weak_nmos with four active dummies (136.6 mV against 118.6 mV), against
   15% (model testbench run by signoff sim, extracted read path, commit
   ed960da, and 02915be for weak_nmos).

Cause
   Not found yet. At weak_nmos the model's time for RRBL to reach the XOR
   trip level is 12 to 16% short of the replica testbench at every k, in
   proportion to 1/k, while the cell's swing is as much too large. Both
   point to a stack current in the transient some 15% under its DC value
   at fs and 70 C, where the XOR trips only 100 mV under VDD and the
   wordlines rise in about 15 ns. The wordline lag, the line capacitances
   and the idle and sleeping stacks are in the model, and the same model
   is within 3% of the replica timing at typical and slow.

Attempts
   One: the first model, with the wordline lag taken from the DC gate
   response of each stack and the wordline waveform. No second attempt was
   made.

Fix
   None in the model. With the SE clamp and the SEN lift of entry 22 the
   transistor column's swing at weak_nmos moved, and the model agrees
   within 14.94% there (model runs of the unfinished clean-clone run of
   218a4bb), inside the 15% row but with little room. The cause of the
   early replica trip is still not found.

19. Sense amplifier offset at weak_nmos
=======================================

Case
   The sense_offset row samples the offset at typical and slow only (3
   sigma 14.7 and 13.4 mV). The model testbench bisects 32 mismatched
   amplifiers at every corner and at the ends of the range. At weak_nmos
   (fs, 0.54 V, 70 C) the sigma is 14.0 mV, with single amplifiers at
   -39.5 and +26.1 mV, against 6.2 mV at typical and 6.0 mV at slow. At
   the same process and 0 C it is about 7 mV.

Cause
   Not measured on its own. At fs and 70 C the off LVT PMOS leak about as
   much as the slow NMOS pair draws: the 0.42 um reset devices on DA and
   DB and the input PMOS of the NOR latch add mismatched leakage currents
   to the integrating nodes (design review R29). The integration takes
   14.5 ns there against 4.2 ns at typical, so the leakage acts for longer.

Attempts
   A 0.42/0.35 um LVT PMOS at fs, 70 C and 0.54 V, with 0.27 V across it,
   leaks 170 nA with its gate at VDD, 66 nA as two in series, 26 nA as a
   standard-threshold device (which gives too little reset current at
   weak_pmos: 44 pA on at sf, 0 C), 1.9 nA with its well at VDD18 (3.2 nA on
   at sf, 0 C) and 0.3 pA with its gate at 1.98 V. The reset PMOS now take
   PCH_N, the 1.8 V precharge gate, in the tries below, so they are 1.2 to
   1.4 V beyond the rail through the whole access phase. DA and DB then
   float from the end of precharge until SE; the tail, off, leaks 0.15 nA at
   ff, 70 C, which moves them by under a millivolt in that wait.

   The sense_amp testbench on the schematic at weak_nmos, 20 samples of one
   draw set (signoff sim, commit after 37c61a2):

   ========================================  ===========  ========  ======
   Cell                                      Sigma (mV)   3 sigma   Wrong
   ========================================  ===========  ========  ======
   reset gate on SE                          10.69        32.06     3
   reset gate on PCH_N                       8.72         26.15     0
   and 2.6 um cross NMOS in the latch        6.97         20.90     0
   and 6 um feedback PMOS                    6.64         19.92     0
   and 6 um input PMOS in the latch          6.79         20.38     0
   and a 16 um pair with a 24 um tail        5.89         17.68     0
   ========================================  ===========  ========  ======

   Wrong counts the decisions at 20 mV either way that came out the other
   way or not at all. The 16 um pair took the resolution at slow from 34.9
   to 47.6 ns on the schematic, with about 13 ns more on the drawn cell, so
   it was not kept.

Fix
   Not in the product yet. The schematic with the reset on PCH_N, 2.6 um
   cross NMOS and 6 um feedback PMOS in the NOR latch (design failure 25)
   gave, over 20 samples at each corner, 3 sigma of 18.20 (typical), 18.63
   (slow), 18.71 (fast), 20.81 (weak_nmos, 17 samples printed, three failed
   the monotonic check) and 21.45 mV (weak_pmos), with no wrong decision.
   The offset row adds the mean's size to 3 sigma, which gives 19.2, 19.6,
   20.1, 24.3 and 22.6 mV.
   The input pair's own 4.8 mV is then the larger part of the sigma. A
   drawing of that cell with the pair interdigitated (ABBAABBA, 1 um
   fingers, dummies at both ends) and DA/DB and OUT/OUTB mirrored passed DRC
   and LVS, but its resolution at slow was 64.5 ns against the 50 ns row
   (47.2 ns for the present drawing): the 1 um fingers add about 5.5 ns and
   the 0.75 um tail fingers 2.4 ns on the extracted devices alone, and the
   longer DA/DB, tail and output wiring about 22 ns. It is also 20.3 um
   wide against the 17.3 um column pitch. The present cell stays in the
   product and the offset rows stand in the pending list.

20. Array cells that lose their data under 0.46 V at weak_nmos
==============================================================

Case
   With the cells' PMOS n-wells on VDD, a dice_cell in hold at weak_nmos
   (fs, 70 C) lost its data with the supply lowered to 0.44 V, and in 5 of
   20 mismatch samples at 0.46 V. The array leaked 72.9 uA at fast (standby
   bench), against the 1 uA stretch row.

Cause
   At fs and 70 C an off LVT PMOS (W/L 1/0.35, VGS 0) leaks 0.25 uA, half
   of what an on LVT NMOS drives, and the off PMOS of a DICE node faces an
   NMOS that a falling supply starves.

Fix
   The PMOS wells of dice_cell and dice_check are a port of their own (VNW),
   tied to VDD18 in the macro. The reverse body bias of 1.1 to 1.4 V cuts
   the off current about a hundredfold. The critical column now keeps every
   word through 10 us at 0.45 V at weak_nmos and at fast (rest_hold bench,
   row low_supply_hold), and the array draws 15.9 uA at fast in standby,
   nearly all of it from the periphery (standby bench). The replica dummies
   have no PMOS and need no well.

21. A struck read node that recovers slowly at weak_pmos
========================================================

Case
   With the cell wells on VDD18, the seu bench at weak_pmos (sf, 0.54 V,
   0 C) first reported two bench errors: a node struck 100 ns earlier had
   not returned to its rail when the next strike came. With the hold
   strikes 500 ns apart and flips judged 450 ns after each strike, no cell
   flips at weak_pmos, but one struck read returns the wrong value: X1 of a
   cell holding 1, pulled low as RWL rises, leaves the read stack off for
   that read.

Cause
   At sf and 0 C the reverse body bias leaves a 0.42 um cell PMOS about
   7 nA, so a node that a strike has emptied takes a few hundred
   nanoseconds to return. The cell keeps its data, since the other three
   nodes hold, but the read that the strike lands in sees X1 low.

Fix
   None in the cell. The row upset (flips) is met at every corner, and the
   next read of the same word is right. The wrong read is printed as
   read_errors and stands in the pending list. A second read stack on X3
   would keep a read of 1 through a strike on X1, at the price of a second
   leakage path on RBL; it was not tried.

22. Gates resting off their rail at weak_nmos
=============================================

Case
   The resting-level bench (rest_hold) at weak_nmos found SE at 62 mV in
   precharge and in idle cycles nominally and up to 110 mV in mismatch
   samples, the unselected read wordlines at 23 mV in the access phase of
   every cycle (up to 37 mV in samples), and the NOR latch outputs of the
   sense amplifier at 53 mV (up to 155 mV in samples). In one of 70
   column samples at weak_nmos run earlier, SE rested at 0.30 V through
   every precharge phase, the calibration ended in CAL_FAIL and both scored
   reads were wrong.

Cause
   Each of these nodes is driven low by an on NMOS against an off PMOS at
   VGS 0, which at fs and 70 C leaks about half of the NMOS current per um.
   A row gate's 4 um select PMOS faces a 2 um NMOS, and the SE inverter's
   1.5 um PMOS a 0.84 um NMOS. Widening the NMOS would load SEN and the
   decoder and cost core current.

Attempts
   Each read row select and each dummy wordline select was passed through
   an up-shifter, so that an unselected row gate had its select PMOS at
   VDD18 and hard off. The wordlines then rested at 2 mV at weak_nmos, but
   the nineteen shifters' slow, current-limited edges in every cycle made
   the column run 42% longer in CPU time (304 against 214 s at typical),
   and the macro runs longer still, which CI could not hold. They were
   taken out again; the wordlines' 23 to 37 mV stays inside the 50 mV of
   the resting-level row.

Fix
   SE has a clamp NMOS whose gate is PCH, the VDD18-level inverse of
   PCH_N, so it is held at ground through precharge and idle cycles. In a read, PCH_N rises to VDD18
   as the access phase starts and lifts the floating SEN about 30 mV over
   VDD through a 2.6 fF MIM capacitor, which turns the SE inverters' PMOS
   further off until the XOR pulls SEN down. The trip to SE at slow grew
   from 46.9 to 48.9 ns with the lift. The core current at typical rose
   from 2.20 to 2.75 uA (unfinished clean-clone run of 218a4bb), probably
   because PCH clamps SE at the start of precharge while SEN is still low
   after a read, so each SE inverter's PMOS drives into its clamp until SEN
   is precharged. A column run at typical with the clamp's drain current
   saved showed it: in each read cycle SEN stays low for about 8 ns after
   PCH_N falls, while the XOR still pulls it down, and then rises over
   about 10 ns; the clamp carries 80 uA at its peak and then about 9 uA,
   98 fC a read, against 2.3 fC in a write cycle. With sixteen columns and
   a read every other cycle that is about 0.8 uA of VDD current. A clamp
   that waits for SEN would put another gate on each column's SEN, whose
   trip to SE at slow has 1.2 ns left of its 50 ns, so it is not changed. The NOR latch outputs
   are storage nodes of the sense latch and are judged by what they hold
   off: the up-shifter's held Q did not move in any sample.

23. Weak-cell cross-check wrong at fast
=======================================

Case
   In the clean-clone run of 218a4bb, which had not finished, the cross_cal
   bench at fast gave cross_errors 202. The weak cell, calibrated at 70 C
   and high supply and read at 0 C and 0.54 V, read wrong: SE rose 37.7 ns
   after the falling edge with RBL still 11.6 mV over VDD. The two ways
   calibrated cold could not be scored (a missed measure). Typical and
   weak_nmos gave 0.

Cause
   Not found. The SEN lift, the SE clamp and the bench's single read at
   k_final all changed since the last run in which the row was met.

Fix
   None yet; the row stands in the pending list with these figures.

24. Sense amplifier offset at typical that rests on the draw
============================================================

Case
   The CI run of 192203f gave sense_offset 26.83 mV at typical (3 sigma
   about the mean of 20 samples, at most 20): a sigma of 7.77 mV about a
   mean of 3.5 mV. ``signoff sim`` of the sense_amp testbench at typical
   with 20 samples gave the same figure.

Cause
   The design has no margin on this row; which figure the 20 samples give
   depends on the draw. The kit draws mismatch per device in netlist order,
   and the SEN lift capacitor added to the testbench sits before the
   measured amplifier, so it changed that amplifier's draws. With the
   capacitor moved after the amplifier the same testbench gave a sigma of
   4.82 mV and 15.05 mV, met; with it driven from its own buffer, 7.13 mV.
   The lift itself does not move the offset: on the same draws it changed
   no sample. The extracted cell gave sigmas of 4.82 to 7.77 mV over three
   draw sets, the schematic 6.0 mV on a fourth.

   200 devices of the kit at tt, 27 C, drawn once each: an LVT NMOS of
   8/0.35 um has a threshold sigma of 3.37 mV (the input pair 4.8 mV
   between its two halves), an LVT PMOS of 3/0.35 um 10.3 mV and one of
   0.42/0.35 um 28.9 mV. A 10 mV gate shift of one device of the measured
   schematic amplifier moved the offset by 9.8 mV for the input device, 2.6
   mV for the NOR latch's feedback PMOS XMP2, 1.6 and 0.9 mV for the input
   PMOS XMP1 and XMP3, 0.5 mV for XMN1, and less than the bisection's 0.23
   mV step for the reset PMOS and the other latch NMOS.

   The extracted cell also has a mean offset of 2.93 mV, against 0.35 mV in
   the schematic: in the drawn cell RBL couples 0.42 fF to DA where VREF
   couples 0.27 fF to DB, RBL couples 0.42 fF to T against 0.33 fF from
   VREF, and DA carries 0.26 fF more wire than DB.

Tries
   On the schematic, typical, 20 samples of one draw set on which the
   present cell gives a sigma of 6.0 mV (16.97 mV, resolution 5.2 ns):

   - reset PMOS 0.42/1.0 um: 5.98 mV;
   - input pair 8/0.7 um: 4.55 mV (12.78 mV), resolution 6.6 ns;
   - input pair 8/0.7 um, feedback PMOS 9/0.35 um and input PMOS of the
     latch 6/0.7 um: 4.35 mV, resolution 10.7 ns;
   - input pair 16/0.35 um: 4.81 mV, resolution 6.6 ns;
   - input pair 8/1.0 um: 3.86 mV (10.83 mV), resolution 8.5 ns.

   At slow the same testbench gave 22.56 mV (sigma 6.62 mV), with a
   resolution of 47.2 ns nominal and up to 52.0 ns in the samples, against
   the 50 ns of the resolution row.

Fix
   None yet. The longer pair lowers the sigma most for its cost in time,
   but the resolution at slow has no room for the 60% more that it took at
   typical, it adds gate capacitance to RBL, and it widens the drawn pair
   by about 6.5 um. A fix needs a faster latch or a tail that starts the
   pair harder, with RBL and VREF coupled alike in the drawn cell, and the
   column runs for read access at slow. The row stands in the pending
   list.

25. Sense latch that does not regenerate at weak_nmos
=====================================================

Case
   With the reset PMOS on PCH_N (design failure 19), the sense_amp
   testbench at weak_nmos gave a nominal offset of 5.0 mV on the
   schematic. Its outputs at 20 mV either way reached 0.54 V and 0.07 V,
   but with 2 mV they stood at 0.50 and 0.48 V at the end of a 120 ns run,
   about 60 ns after SE, so the decision was read from two nearly equal
   outputs.

Cause
   At fs, 70 C the winner's feedback PMOS, its gate at VDD, leaks about as
   much as a 1.3 um cross NMOS sinks with its gate at VDD, and once DA and
   DB have both fallen the NOR latch is a pair of cross-coupled inverters
   with a loop gain near one. The up-shifter's output buffer sits on XB
   only, so OUT and OUTB carry unequal loads, which sets the 3.4 mV nominal
   offset at fast on the schematic (-0.1 mV with a second up-shifter
   mirrored on the outputs).

Fix
   Not in the product yet. On the schematic, cross NMOS of 2.6 um, feedback
   PMOS of 6 um and a dummy output buffer on the up-shifter's X: with 2 mV
   either way the outputs part fully, to 0.54 and 0.02 V, in the same run,
   and the nominal offsets became 0.12 (typical), 0.12 (slow), 0.82 (fast),
   1.29 (weak_nmos) and 0.59 mV (weak_pmos).

   The sense_amp testbench checks the decision at both ends of the search
   and 2 mV either side of the offset. At weak_nmos the schematic cell of
   these tries decides the wrong way for inputs within about 1 mV of its
   balance point (a sweep in 1 mV steps gave the right side from -8 to -2
   mV, the wrong side at -1 and +1 mV, no decision within 400 ns at 0 mV
   and the right side from +2 to +8 mV), so the check fails there. The
   suspected cause, not measured on its own, is that the first output to
   rise kicks its own latch input through the input PMOS's gate-drain
   capacitance.
