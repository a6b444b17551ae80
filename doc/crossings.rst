==================
Corner crossings
==================

The macro is specified for a core supply of 0.54 to 0.66 V, a 1.8 V supply
of 1.62 to 1.98 V and 0 to 70 C, and each of the five corners in the
architecture (section 6, Corners) fixes one combination of these with one
process and one passive corner. Before the corners are closed, the shortest
testbench of every block is also run once at five crossings of those ranges,
where one setting of a corner is moved to the other end of its range. These
runs are outside CI and are recorded here.

Every figure in this document is from the schematic, simulated in ngspice
with the kit's continuous models. No layout is extracted in these runs, and no
mismatch is sampled.

1. Crossings
============

The five crossings are listed in the table below. In the kit's models the
``fs`` section gives slow NMOS with fast, leaky PMOS.

==================  =======  =======  =========  ========  =======  ==============================
Crossing            Process  VDD (V)  VDD18 (V)  Temp (C)  R and C  Moved from
==================  =======  =======  =========  ========  =======  ==============================
slow_high_vdd18     ss       0.54     1.98       0         high     slow, VDD18 raised from 1.62 V
weak_nmos_cold      fs       0.54     1.98       0         low      weak_nmos, cooled from 70 C
fast_low_vdd        ff       0.54     1.98       70        low      fast, VDD lowered from 0.66 V
slow_low_passives   ss       0.54     1.62       0         low      slow, R and C from high
fast_high_passives  ff       0.66     1.98       70        high     fast, R and C from low
==================  =======  =======  =========  ========  =======  ==============================

weak_nmos_cold gives the worst ratio of PMOS to NMOS strength, which is the
hard case for the up-shifter and for the write. The crossings are the
``[[corner]]`` entries of ``benches/crossings.toml``.

2. Testbenches and rows
=======================

Each testbench, the blocks that it covers and the rows that judge it are
given in the next table. The rows and their limits are those of the main
sign-off configuration, copied unchanged into ``benches/crossings.toml``,
which includes nothing locked. The sampled offset row of the sense amplifier
is left out, because it is defined at typical and slow over 20 mismatch
samples and these runs take none. The other figures that a testbench prints
are given in section 4 as not judged.

==========  =======================================  ====================  =============  ======================
Testbench   Blocks covered                           Row                   Figure         Limit
==========  =======================================  ====================  =============  ======================
sense_amp   sense_amp, up_shifter, precharge         sense_resolution      resolution_ns  at most 50 ns
                                                     sense_decision        wrong          at most 0
sense_xor   sense_xor, replica, phase_control        xor_trip_to_se        trip_to_se_ns  at most 50 ns
            dummy wordlines                          calibration_drift     drift_ratio    at least 0.75
boost       boost, wwl_driver, write_driver,         boost_droop           droop_pct      at most 10 % of VDD
            row_decoder write path, dice_cell write
column_k    critical column read path, k = 1 to 4    replica_swing_k3      swing_mv_k3    at least 65 mV
                                                     replica_swing_growth  swing_growth   at least 1.15
seu         dice_cell under strikes                  upset                 flips          at most 0
standby     array leakage                            standby_corners       array_ua       at most 1 uA (stretch)
up_shifter  up_shifter with its sense_amp driver     up_shift_delay        delay_ns       at most 35 ns
precharge   precharge                                read_line_precharge   precharge_ns   at most 250 ns
==========  =======================================  ====================  =============  ======================

The macro, column and cross_cal testbenches are too long for this record
and are not run at the crossings, so the whole macro, the calibrated column
and the calibration cross-check have no figures here. The up-shifter is
checked at Q by the seu testbench (every read) and the column_k testbench
(reads of 1 at each k).

3. Runs
=======

All forty runs are made with one command, outside CI::

   make -j4 -k crossings

Each run is ``signoff sim benches/crossings.toml BENCH --corner CROSSING
--samples 0`` on one core, and the run of a testbench at a crossing is kept
in ``build/crossings_BENCH_CROSSING`` (for example
``build/crossings_seu_weak_nmos_cold``) with its deck, its ngspice log and
``spec/table.md``. A run fails when a row that gates is missed or when the
run cannot complete, so the target fails while case 1 or 2 of section 5
stands. The ``-k`` flag lets the remaining runs finish after one fails. The
stretch row is printed and gates nothing, so case 3 does not fail a run.
The comparison runs at the main corners and the DC decks named in section 5
are not part of the target.

The wall times of the runs, in seconds, are given below. Four runs shared the
eight cores with other jobs, so these are upper bounds. The whole target
took 24 minutes.

=========  ===============  ==============  ============  =================  ==================
Testbench  slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
=========  ===============  ==============  ============  =================  ==================
seu        520              507             483           525                471
column_k   383              368             377           427                440
standby    102              91              106           86                 123
boost      40               50              44            43                 40
sense_amp  17               24              15            16                 14
sense_xor  13               12              13            15                 12
=========  ===============  ==============  ============  =================  ==================

No run was voided. The logs hold no ngspice error other than the sense
amplifier's ``t_out`` and ``t_outb`` measures, which are expected to fail on
the losing side. The column_k and seu logs warn that ``up_shifter`` is
defined more than once, because the leaf netlist is repeated under each
parent that uses it. The copies are identical.

4. Results
==========

Every figure that a testbench echoes is given below, and the measures that
lead to them are in each run's log. A figure judged by a row carries "met"
or "missed" against the main configuration's limit.

4.1 sense_amp
-------------

The sense amplifier resolves 20 mV either way at every crossing, as the next
table shows. The offset is a single run without mismatch, so it is the
systematic part only. The figures are from the sense amplifier with the
8 um pair, 12 um tail and 3 um NOR PMOS of Design failures met (section 17,
Sense amplifier resolution and offset on the drawn layout) and the 14 um SEN
drivers of sense_xor, rerun after those changes. The boost, column_k, seu and
standby testbenches below were run with the earlier 6 um pair and 10 um
drivers.

=============  ==========  ===============  ==============  ============  =================  ==================
Figure         Limit       slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
=============  ==========  ===============  ==============  ============  =================  ==================
resolution_ns  at most 50  34.22 met        22.43 met       4.361 met     36.50 met          1.864 met
wrong          at most 0   0 met            0 met           0 met         0 met              0 met
offset_mv      not judged  -0.35            1.05            2.46          -0.35              3.40
=============  ==========  ===============  ==============  ============  =================  ==================

4.2 sense_xor
-------------

The replica XOR figures are given in the next table. They were rerun with
the wire loads of the drawn column pitch and the sense amplifier of section
4.1 and the 14 um SEN drivers, which load the dummy wordlines, RRBL and SE
more than the first runs did, so the trip comes 32 ns later at ss than it
did then. The four drops named
``cold``, ``hot``, ``low`` and ``high`` are taken at 0 C and 70 C, 0.54 V and
0.66 V, in the crossing's own process.

=================  =============  ===============  ==============  ============  =================  ==================
Figure             Limit          slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
=================  =============  ===============  ==============  ============  =================  ==================
trip_to_se_ns      at most 50     38.89 met        31.17 met       5.071 met     38.88 met          2.112 met
drift_ratio        at least 0.75  0.622 missed     0.433 missed    0.542 missed  0.622 missed       0.542 missed
drop_mv            not judged     449.7            165.9           310.9         449.7              532.3
clk_to_trip_ns     not judged     153.1            71.56           13.36         152.8              6.774
drop_mv_cold_low   not judged     449.7            165.9           340.3         449.7              340.3
drop_mv_cold_high  not judged     639.4            368.0           573.7         639.5              573.7
drop_mv_hot_low    not judged     398.0            159.2           310.9         398.0              310.9
drop_mv_hot_high   not judged     599.1            349.4           532.3         598.7              532.3
=================  =============  ===============  ==============  ============  =================  ==================

4.3 boost
---------

The bootstrap and write figures are given in the next table. At both ss
crossings VBST is still climbing when the last node flips (0.78 V against a
peak of 0.95 V) and is highest at the end of the access phase, so the droop
reads close to zero.

===========  ==========  ===============  ==============  ============  =================  ==================
Figure       Limit       slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
===========  ==========  ===============  ==============  ============  =================  ==================
droop_pct    at most 10  0.0004 met       1.713 met       1.131 met     0.0006 met         0.657 met
write_ns     not judged  255.7            160.0           29.48         245.0              16.04
boost_ratio  not judged  1.776            1.785           1.712         1.751              1.767
vbst_peak_v  not judged  0.959            0.964           0.925         0.946              1.166
vbst_flip_v  not judged  0.778            0.961           0.767         0.787              1.084
===========  ==========  ===============  ==============  ============  =================  ==================

4.4 column_k
------------

The critical column's read path with one to four active dummies gives the
figures in the next table. Every read of 1 at Q15 returned 1.

====================  =============  ===============  ==============  ============  =================  ==================
Figure                Limit          slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
====================  =============  ===============  ==============  ============  =================  ==================
swing_mv_k3           at least 65    339.8 met        152.4 met       321.9 met     339.9 met          571.1 met
swing_growth          at least 1.15  1.213 met        1.241 met       1.159 met     1.213 met          1.096 missed
swing_mv_k1           not judged     539.0            361.6           529.3         539.0              657.7
swing_mv_k2           not judged     449.9            208.0           404.8         449.9              629.3
swing_mv_k4           not judged     280.1            122.8           277.7         280.2              520.9
se_ns_k1              not judged     320.5            195.6           24.85         320.3              9.76
se_ns_k2              not judged     195.5            116.6           16.82         195.4              7.21
se_ns_k3              not judged     151.2            88.43           13.97         151.2              6.27
se_ns_k4              not judged     128.6            73.63           12.45         128.5              5.75
wrong_k1 to wrong_k4  not judged     0                0               0             0                  0
wrong_reads           not judged     0                0               0             0                  0
====================  =============  ===============  ==============  ============  =================  ==================

4.5 seu
-------

The DICE cell under single-node strikes gives the figures in the next table.
bench_errors is zero at every crossing, so each strike found the cell in the
state written and every unstruck read was right.

============  ==========  ===============  ==============  ============  =================  ==================
Figure        Limit       slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
============  ==========  ===============  ==============  ============  =================  ==================
flips         at most 0   0 met            0 met           0 met         0 met              0 met
bench_errors  not judged  0                0               0             0                  0
read_errors   not judged  0                0               0             0                  0
rwl_ns        not judged  11.44            2.294           2.083         11.58              1.804
se_ns         not judged  152.3            89.23           14.44         152.4              7.175
============  ==========  ===============  ==============  ============  =================  ==================

4.6 standby
-----------

The array's idle leakage from the core supply is given in the next table.

========  =========  ===============  ==============  ============  =================  ==================
Figure    Limit      slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
========  =========  ===============  ==============  ============  =================  ==================
array_ua  at most 1  0.0062 met       19.21 missed    60.74 missed  0.0062 met         69.57 missed
========  =========  ===============  ==============  ============  =================  ==================

4.7 up_shifter and precharge
----------------------------

The up-shifter and precharge testbenches were added with the drawn read
path and run at the crossings afterwards, on the schematic of the
up-shifter with three 2.5 um pull-down fingers and 12 um limiters, driven
by the sense amplifier of section 4.1. Their
figures are given in the next table.

=============  ===========  ===============  ==============  ============  =================  ==================
Figure         Limit        slow_high_vdd18  weak_nmos_cold  fast_low_vdd  slow_low_passives  fast_high_passives
=============  ===========  ===============  ==============  ============  =================  ==================
delay_ns       at most 35   28.38 met        25.86 met       4.252 met     27.61 met          2.412 met
hold_mv        not judged   1.2e-5           6.5e-4          0.037         6.0e-6             0.037
precharge_ns   at most 250  52.92 met        7.524 met       6.388 met     44.55 met          5.692 met
off_leak_pa    not judged   0.54             0.54            0.56          0.54               0.68
=============  ===========  ===============  ==============  ============  =================  ==================

The up-shift delay is met at every crossing on the schematic. The drawn
up-shifter misses it at the slow and weak_pmos corners of the main
configuration, which is recorded in Design failures met (section 16,
Up-shift delay at slow and weak_pmos).

5. Cases that fail
==================

The analysis of each case below was made on the first runs, before the
read path was drawn. The sense_xor, sense_amp, up_shifter and precharge
testbenches were rerun since, and their figures in section 4 and in the
first paragraph of case 1 come from the rerun; the probe table, the
slopes and levels quoted from the runs in case 1, and case 2 come from the
first runs and were not repeated.

Three rows are missed at the crossings:

1. calibration_drift is missed at every crossing, with drift_ratio 0.622 at
   slow_high_vdd18 and slow_low_passives, 0.433 at weak_nmos_cold and 0.542
   at fast_low_vdd and fast_high_passives, against at least 0.75. The
   testbench takes both ends of the temperature and supply range itself, and
   the replica line carries no kit passive, so the figure depends on the
   process alone (within 0.001 between the two ss crossings). The slow, fast
   and weak_nmos corners of the main configuration give the same three
   values (runs
   ``build/crossings_check_sense_xor_slow``, ``_fast`` and ``_weak_nmos``),
   so the row is missed at the slow corner too, and the crossings add no
   case of their own. The RRBL drop at the trip grows by 190 to 233 mV when
   VDD rises from 0.54 to 0.66 V, where a drop in proportion to VDD would
   grow by 22%. The RRBL level at which X1 crosses mid-rail was taken from a
   DC sweep of the first XOR stage with RRBLB at VDD (decks in
   ``build/crossings_probe``) and compared with the level at the trip in the
   runs, as the table below shows in mV.

   =======  =======  ===========  ===============  ============  ================
   Process  VDD (V)  Static, 0 C  In the run, 0 C  Static, 70 C  In the run, 70 C
   =======  =======  ===========  ===============  ============  ================
   ss       0.54     315          94               327           147
            0.66     368          23               377           66
   fs       0.54     433          377              435           384
            0.66     477          298              474           317
   ff       0.54     373          205              375           236
            0.66     417          91               413           132
   =======  =======  ===========  ===============  ============  ================

   The static switching level rises by 39 to 53 mV with the supply, so even
   a static trip would give a ratio of only 0.56 (fs), 0.67 (ff) and 0.73
   (ss). In the runs RRBL falls a further 51 to 345 mV while X1 is charged
   through its two-high PMOS stack, and this lag is larger at 0.66 V in every
   case. The reading is that the dummies' current rises more steeply with the
   supply near threshold than the stage's delay falls. At fs the static level
   also lies close to VDD, so the drop at 0.54 V is only 156 to 163 mV. The
   supply shift was first recorded in Design failures met (section 6, Sense
   enable trip moved with temperature and supply).

2. replica_swing_growth is missed at fast_high_passives, with swing_growth
   1.096 against at least 1.15. The fast corner of the main configuration
   gives 1.098 with the same swings to within 1 mV (run
   ``build/crossings_check_column_k_fast``). The only kit passive on the read
   path is the MIM capacitor of REFL, which does not load RBL, so the
   passives are not the cause. At ff, 0.66 V and 70 C, SE rises 5.75 ns
   after the falling clock edge with four dummies, when RBL has already
   fallen to 139 mV, and at 6.27 ns with three, when it is at 89 mV. RBL is
   then 79% and 87% discharged and the two-device read stack is out of
   saturation, so one step of k adds only about 10% of swing. The XOR trips
   late at this process and supply for the reason given in case 1 (RRBL at
   132 mV at the trip in the sense_xor testbench at 0.66 V and 70 C).
   fast_low_vdd meets the row with 1.159, which leaves under 1% of margin.

3. standby_corners, a stretch row, is missed at weak_nmos_cold (19.2 uA),
   fast_low_vdd (60.7 uA) and fast_high_passives (69.6 uA), against 1 uA. The
   architecture (section 5, Budgets) puts the off LVT PMOS of the 288 cells
   alone at about 25 uA at the fast corner, so the stretch limit is out of
   reach with these devices. The row gates nothing.

Every other row is met at every crossing. The narrowest margins are
up_shift_delay at slow_high_vdd18 (28.4 ns against 35 ns), sense_resolution
at slow_low_passives (36.5 ns against 50 ns) and xor_trip_to_se at both ss
crossings (38.9 ns against 50 ns).
