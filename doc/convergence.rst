=================================
Integration step of the benches
=================================

Every transient in the project names its largest step and runs with gear
integration (``method=gear``, ``reltol=2e-3``, KLU). Each step was chosen by
running the bench at typical (tt, 0.6 V, 27 C) at that step and again at a
quarter of it: the step is kept only if the quarter moves no error count and
no time by more than 2%. The figures below are from the schematic, simulated
through ``signoff sim`` with ``--samples 0`` in a copy of the project tree at
the commit named beside each table. CPU times are single-thread times on a
shared machine with up to 14 runs on 8 cores, so they are longer than on a
quiet one.

1. Why the step is fixed
========================

With no largest step, ngspice stepped by up to the print step (20 ns in the
column and seu benches, 100 ns in the macro bench) with the trapezoidal rule.
In the seu bench at typical the cell written with 1 then lost it inside one
14 ns step when WBL returned to 0 while its write wordline was at 0 V. The
same deck with a 1 ns step held it. Gear integration is used everywhere
because it damps that kind of numerical kick at a given step.

2. Chosen steps
===============

The next table gives the step of each bench and the two runs that chose it.
Commit a8888d3 holds the macro, seu and block benches as run; commit aa226a5
the column benches, which start from preset cell data.

=============  ========  =========  =====================================  ==========================================
Testbench      Step      Quarter    Figures at the step                    Figures at the quarter
=============  ========  =========  =====================================  ==========================================
macro          20 ns     5 ns       errors 0, cal_clocks 9,                errors 0, cal_clocks 9,
                                    core_ua 2.5285, wwl_fall_ns 14.97,     core_ua 2.5289, wwl_fall_ns 14.97,
                                    wbl_change_ns 64.7                     wbl_change_ns 64.7
column         8 ns      2 ns       errors 0, k_final 3, write_ns 36.91,   errors 0, k_final 3, write_ns 36.92,
                                    access_ns 32.50, ref_gap_mv 48.09      access_ns 32.51, ref_gap_mv 48.16
column_k       8 ns      2 ns       wrong_reads 0, se_ns_k3 19.015,        wrong_reads 0, se_ns_k3 19.038,
                                    swing_mv_k3 438.06,                    swing_mv_k3 438.88,
                                    swing_growth 1.1639                    swing_growth 1.1661
seu            8 ns      2 ns       flips 0, read_errors 0,                flips 0, read_errors 0,
                                    bench_errors 0, se_ns 20.15            bench_errors 0, se_ns 19.92
sense_amp      0.25 ns   0.0625 ns  wrong 0, resolution_ns 5.615,          wrong 0, resolution_ns 5.598,
                                    offset_mv -1.52                        offset_mv -0.35
sense_xor      0.5 ns    0.125 ns   trip_to_se_ns 4.756, drop_mv 480.96,   trip_to_se_ns 4.764, drop_mv 481.48,
                                    drift_ratio 0.5657                     drift_ratio 0.5640
boost          0.5 ns    0.125 ns   write_ns 37.31, vbst_peak 1.0440 V,    write_ns 37.51, vbst_peak 1.0437 V,
                                    droop_pct 0.0030                       droop_pct 0.0012
standby        50 ns     12.5 ns    array_ua 0.8995                        array_ua 0.8995
=============  ========  =========  =====================================  ==========================================

The seu_cell bench (two lone DICE cells under hold strikes, commit after
a3fe6ee) gave flips 0 and bench_errors 0 at every corner at both 8 ns and
2 ns, and with the planted gate slip of tests/faults flips 5 at typical,
slow, fast and weak_pmos and 6 at weak_nmos, at both steps.

The sense amplifier's offset at typical moved by 1.2 mV between the two
steps. It is the input at which the decision turns, found by bisection in
0.23 mV steps, and is neither a count nor a time; the move is a fifth of the
6.4 mV sigma of the sampled offset.

The cross_cal bench runs the column and column_k decks and takes their steps.

The benches of the drawn read path were run the same way at commit 50712c0,
with the four drawn leaves extracted (capacitance only), as the next table
shows. The sense amplifier was run again there because its sizes changed
after the first runs.

=============  ========  =========  =====================================  ==========================================
Testbench      Step      Quarter    Figures at the step                    Figures at the quarter
=============  ========  =========  =====================================  ==========================================
sense_amp      0.25 ns   0.0625 ns  wrong 0, resolution_ns 6.658,          wrong 0, resolution_ns 6.642,
                                    xor_trip_to_se_ns 7.762,               xor_trip_to_se_ns 7.758,
                                    offset_mv 2.46                         offset_mv 2.46
up_shifter     0.5 ns    0.125 ns   delay_ns 10.539, rise_ns 3.461,        delay_ns 10.504, rise_ns 3.519,
                                    hold_mv 0.00045                        hold_mv 0.00045
precharge      0.5 ns    0.125 ns   precharge_ns 11.113,                   precharge_ns 11.148,
                                    off_leak_pa 0.60                       off_leak_pa 0.60
=============  ========  =========  =====================================  ==========================================

The largest move is the up-shifter's rise time, 1.7%. The CPU times at the
step and at the quarter were 36 and 83 s for sense_amp, 2.4 and 7.3 s for
up_shifter and 0.4 and 0.9 s for precharge, on a machine that was running
CI at the same time.

The model testbench holds three transients of its own: the replica with its
wordline gates and sixteen sense amplifiers on SEN, the charge run of RBL and
RRBL, and the offset bisection of 32 sense amplifiers. The first two were run
at typical at commit 2e332a1 with the read path extracted, as the next table
shows. The third has the 0.25 ns step of the sense_amp testbench above, whose
offset it repeats on more instances; each of its runs stops once every
amplifier has decided, 53 to 90 ns into the run. The model_cell testbench
runs the same decks at the corner alone.

=============  ========  =========  =====================================  ==========================================
Deck           Step      Quarter    Figures at the step                    Figures at the quarter
=============  ========  =========  =====================================  ==========================================
replica        0.5 ns    0.125 ns   SE after DWL0, k = 1 to 4:             SE after DWL0, k = 1 to 4:
                                    41.99, 28.10, 23.10, 20.53 ns          42.02, 28.12, 23.11, 20.53 ns
charge         0.1 ns    0.025 ns   RBL 6.2492 fC, RRBL 15.7351 fC         RBL 6.2500 fC, RRBL 15.7329 fC
=============  ========  =========  =====================================  ==========================================

The rest_hold testbench was run at weak_nmos, where its resting levels are
largest, at commit d261ca3 with the read path extracted.

=============  ========  =========  =====================================  ==========================================
Testbench      Step      Quarter    Figures at the step                    Figures at the quarter
=============  ========  =========  =====================================  ==========================================
rest_hold      8 ns      2 ns       rest_mv 14.288, hold_errors 0,         rest_mv 14.131, hold_errors 0,
                                    rest_wordline_mv 1.94,                 rest_wordline_mv 1.94,
                                    latch_low_mv 53.03,                    latch_low_mv 53.03,
                                    hold_margin_mv 449.27                  hold_margin_mv 449.27
=============  ========  =========  =====================================  ==========================================

The seu testbench's hold strikes moved 500 ns apart with the cell wells on
VDD18. Its step is unchanged.

3. Steps that were not kept
===========================

Every deck that holds the controller's co-simulation (macro, column,
column_k and the decks of cross_cal and the model testbench) runs with
trtol lowered to 1, which ngspice does for any deck with XSPICE devices.
The step-error tolerance, not the largest step, then sets most of the
timepoints at the clock edges, where the run spends its time. Raising it
again (``set xtrtol``) was first tried and not kept. With xtrtol 7 the macro bench
at typical took half the CPU time, but core_ua moved from 2.2017 to
2.1577 uA (2.0%) and wbl_change_ns from 71.14 to 76.59 ns. In the column
bench at typical, xtrtol 2 and 3 saved only 10 and 17% of the CPU time,
and a trial at xtrtol 7 moved ref_gap_mv by 5.7 mV. A quarter-step
run cannot show such an error, since the steps at the edges are already far
below the largest step, so trtol 1 is the reference.

At commit a3fe6ee, with bypass in the macro and column decks, xtrtol 2 and 3
were run again against trtol 1 (``signoff sim``, five to seven runs sharing
8 cores; the typical figures at trtol 1 are those of the bypass table
below).

=============  ========  =====================================  =====================================  =====================================
Testbench      Corner    trtol 1                                xtrtol 2                               xtrtol 3
=============  ========  =====================================  =====================================  =====================================
macro          typical   errors 0, cal_clocks 9,                errors 0, cal_clocks 9,                errors 0, cal_clocks 9,
                         core_ua 2.7575, wwl_fall_ns 14.75,     core_ua 2.7468, wwl_fall_ns 15.00,     core_ua 2.7226, wwl_fall_ns 14.81,
                         wbl_change_ns 71.15                    wbl_change_ns 72.36; 1545 s            wbl_change_ns 72.60; 1304 s
macro          slow      errors 0, cal_clocks 9,                errors 0, cal_clocks 9,                errors 0, cal_clocks 9,
                         core_ua 1.8787, wwl_fall_ns 94.08,     core_ua 1.8658, wwl_fall_ns 94.72,     core_ua 1.8483, wwl_fall_ns 94.94,
                         wbl_change_ns 406.07; 1887 s           wbl_change_ns 414.69; 1574 s           wbl_change_ns 412.18; 1330 s
column         typical   errors 0, k_final 3, write_ns 37.75,                                          errors 0, k_final 3, write_ns 38.04,
                         access_ns 41.89, se_to_sa_ns 6.79,                                            access_ns 42.12, se_to_sa_ns 7.27,
                         ref_gap_mv 47.19; 99 s                                                        ref_gap_mv 47.00; 72 s
column         slow      errors 0, k_final 3, write_ns 246.67,                                         errors 0, k_final 3, write_ns 247.77,
                         access_ns 277.02, se_to_sa_ns 47.85,                                          access_ns 278.16, se_to_sa_ns 49.05,
                         ref_gap_mv 48.02; 561 s with five                                             ref_gap_mv 48.29; 398 s with five
                         samples                                                                       samples
=============  ========  =====================================  =====================================  =====================================

In the macro bench xtrtol 3 took 30% less CPU than trtol 1. No error count
or calibration moved; core_ua, the only figure of the macro's rows that is
not a count, moved by 1.3% at typical (the corner of its row) and 1.6% at
slow, and wwl_fall_ns by at most 0.9%. wbl_change_ns, printed to show that
the WBL changes after the WWL has fallen, moved by 2.0% at typical and 1.5%
at slow, about as much as at xtrtol 2 (1.7 and 2.1%), against a gap of 57
and 311 ns to the WWL fall. The macro deck runs at xtrtol 3. At fast,
weak_nmos and weak_pmos it also read and wrote without error and calibrated
in 9 clocks at xtrtol 3.

In the column deck xtrtol 3 saved 27 to 29%, and read access moved by at
most 1.1% over the nominal run and five samples at slow, but the sense
amplifier stage se_to_sa_ns moved by 7% at typical (0.48 ns), past the 2%
that a time is held to, so xtrtol 3 was not kept there.

At the commit after 8ed8d9c, with Q's transitions counted, the column deck
was run at trtol 1 and at xtrtol 2 at all five corners (``signoff sim
--samples 0``, four to six runs sharing 8 cores; times from each run's deck
to the last write of its log):

=============  ========  ==========================================  ==========================================
Testbench      Corner    trtol 1                                     xtrtol 2
=============  ========  ==========================================  ==========================================
column         typical   errors 0, k_final 3, q_edges 1,             errors 0, k_final 3, q_edges 1,
                         write_ns 37.75, access_ns 41.89,            write_ns 37.74, access_ns 42.06,
                         se_to_sa_ns 6.79, ref_gap_mv 47.19; 85 s    se_to_sa_ns 6.90, ref_gap_mv 47.14; 75 s
column         slow      errors 0, k_final 3, q_edges 1,             errors 0, k_final 3, q_edges 1,
                         write_ns 246.67, access_ns 277.02,          write_ns 247.22, access_ns 278.00,
                         se_to_sa_ns 47.85, ref_gap_mv 48.02; 85 s   se_to_sa_ns 48.38, ref_gap_mv 48.16; 65 s
column         fast      errors 0, k_final 3, q_edges 1,             errors 0, k_final 3, q_edges 1,
                         write_ns 16.55, access_ns 14.83,            write_ns 16.43, access_ns 14.83,
                         se_to_sa_ns 2.19, ref_gap_mv 49.53; 81 s    se_to_sa_ns 2.22, ref_gap_mv 48.73; 65 s
column         weak_nmos errors 0, k_final 3, q_edges 1,             errors 0, k_final 3, q_edges 1,
                         write_ns 59.58, access_ns 59.56,            write_ns 59.70, access_ns 59.61,
                         se_to_sa_ns 11.46, ref_gap_mv 46.55; 78 s   se_to_sa_ns 11.49, ref_gap_mv 46.97; 60 s
column         weak_pmos errors 0, k_final 3, q_edges 1,             errors 0, k_final 3, q_edges 1,
                         write_ns 231.53, access_ns 238.86,          write_ns 233.21, access_ns 239.43,
                         se_to_sa_ns 32.90, ref_gap_mv 47.97; 83 s   se_to_sa_ns 33.55, ref_gap_mv 48.85; 65 s
=============  ========  ==========================================  ==========================================

No count moved. The largest moves were se_to_sa_ns at weak_pmos by 1.98%
(0.65 ns), ref_gap_mv at weak_pmos by 0.88 mV (1.8%) and at fast by 0.80 mV
(1.6%), and write_ns by at most 0.7%; read access moved by at most 0.4%.
xtrtol 2 took 12 to 24% less time. The column deck runs at xtrtol 2, and so
do the calibration decks of cross_cal, which are built from it; the
mismatch samples were not rerun for this comparison.

The seu bench, which has no co-simulation and runs at ngspice's own trtol,
was run with and without device bypass at commit a3fe6ee.

=============  ========  =====================================  ==========================================
Testbench      Corner    Figures without bypass                 Figures with bypass
=============  ========  =====================================  ==========================================
seu            typical   flips 0, read_errors 0,                flips 0, read_errors 0,
                         bench_errors 0, rwl_ns 4.18,           bench_errors 0, rwl_ns 4.18,
                         se_ns 27.21; 212 s                     se_ns 27.23; 125 s
seu            weak_pmos flips 0, read_errors 1,                flips 0, read_errors 1,
                         bench_errors 0, rwl_ns 43.61,          bench_errors 0, rwl_ns 43.60,
                         se_ns 170.02; 200 s                    se_ns 169.66; 135 s
=============  ========  =====================================  ==========================================

The seu deck runs with bypass. A struck node moves far more than the
tolerances, so the strike itself is never bypassed.

Each offset bisection run of the sense_amp bench stops once either output
has regenerated to 90% of VDD. Its 20 samples at typical gave the same
offsets to the last digit as runs to the full 200 ns, in 17% less CPU.

The column bench was run at a 16 ns largest step against 4 ns. It agreed at
typical, but at slow read access moved by 1.42 ns and its stages by up to
0.66 ns, so the step stays 8 ns.

``.option bypass=1`` lets a device keep its last evaluation while its
terminal voltages move less than the tolerances. A first trial in the column
bench moved rbl_swing_mv by 3.4 mV, and it was not kept then. At commit
192203f it was run again with ``signoff sim --samples 0`` against the same
decks without it, with the read path extracted. For the macro bench the
figures without bypass are those of the clean-clone run of 218a4bb, whose
netlists are those of 192203f, and the figures with bypass come from that
run's deck, run by hand with its start-up file:

=============  ========  =====================================  ==========================================
Testbench      Corner    Figures without bypass                 Figures with bypass
=============  ========  =====================================  ==========================================
column         typical   errors 0, k_final 3, write_ns 37.73,   errors 0, k_final 3, write_ns 37.75,
                         access_ns 41.83, se_to_sa_ns 6.88,     access_ns 41.89, se_to_sa_ns 6.79,
                         rbl_swing_mv 428.83,                   rbl_swing_mv 425.10,
                         ref_gap_mv 47.18; 149 s                ref_gap_mv 47.19; 111 s
column         slow      errors 0, k_final 3, write_ns 247.11,  errors 0, k_final 3, write_ns 246.67,
                         access_ns 277.84, se_to_sa_ns 48.51,   access_ns 277.02, se_to_sa_ns 47.85,
                         rbl_swing_mv 332.29,                   rbl_swing_mv 331.97,
                         ref_gap_mv 47.56; 265 s                ref_gap_mv 48.02; 205 s
column_k       typical   wrong_reads 0, se_ns_k3 26.30,         wrong_reads 0, se_ns_k3 26.27,
                         swing_mv_k3 425.33,                    swing_mv_k3 423.67,
                         swing_growth 1.1563; 49 s              swing_growth 1.1533; 37 s
macro          typical   errors 0, cal_clocks 9,                errors 0, cal_clocks 9,
                         core_ua 2.7522, wwl_fall_ns 14.75,     core_ua 2.7575, wwl_fall_ns 14.75,
                         wbl_change_ns 71.14                    wbl_change_ns 71.15
=============  ========  =====================================  ==========================================

No error count moved and no time moved by more than 1.4%, inside the 2% that a
quarter step is held to, and the swings by under 1%. Bypass is kept in the
macro and column decks, and so in the calibration decks of cross_cal, which
are built from the column deck. The column_k deck does not have it: its
swings are what the model testbench's agreement row compares against, and
that row holds at weak_nmos by only 0.06 points, less than the 0.4% that
bypass moved the swing at k = 3; column_k is also among the shortest runs.
The other decks do not have it either: their figures are resting levels,
leakage and an offset bisection, which a bypassed device would hold at a
stale value. The cross_cal bench at fast, run
with bypass in both its calibration and read decks, gave the same 202 cross errors as the clean-clone run of
218a4bb without it (signoff/pending, calibration_held).

The macro bench was also profiled by hand at typical, one run alone on the
machine, with the run stopped early. Its first 7 us (supply ramp, reset and
the start of calibration) took 253 s of analysis over 1597 accepted and 487
rejected timepoints, and 198 s with bypass; expanding the kit's subcircuits
took 30 s. The same first 7 us took 360 s while seven other runs shared the
machine. With the cells' wells on VDD instead of VDD18, or without the SE
clamp, or without the SEN lift, the first 14 or 7 us took within 2% of the
same time over the same number of timepoints, so none of these three is
what slowed the macro runs of the last CI runs.

The boost bench was first given a 2 ns step. Against 0.5 ns it showed a
VBST peak of 1.0507 V instead of 1.0440 V and a droop of 1.15% instead of
0.003% of VDD, so the peak at 2 ns was an overshoot of the integrator and the
step went to 0.5 ns.

The column bench was also run at 2 ns against 0.5 ns before the preset data
replaced the fill cycles (write_ns 36.94 and 36.68, access_ns 32.54 and
32.40). The seu bench at 0.5 ns did not finish inside 30 minutes.

4. Run times
============

The CPU times of the runs above are given in the next table.

=============  ===============  ===================
Testbench      CPU at the step  CPU at the quarter
=============  ===============  ===================
macro          2737 s           3262 s
column         177 s            258 s
column_k       50 s             75 s
seu            247 s            495 s
sense_amp      20 s             58 s
sense_xor      20 s             67 s
boost          136 s            464 s
standby        103 s            113 s
=============  ===============  ===================

A profile of a column_k run at 8 ns, made before the preset data replaced
the fill cycles, spent 70 s expanding the kit's subcircuits and parameters
before the analysis, and 197 of the 252 s of analysis loading the device
models; the step itself sets a minor part of the time.
