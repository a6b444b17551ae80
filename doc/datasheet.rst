==========================================
indigo-latch, 16 x 16 near-threshold SRAM
==========================================

indigo-latch is a 16-word by 16-bit SRAM macro for SKY130. Its core runs from
0.54 to 0.66 V, and its inputs and outputs are in a 1.8 V domain of 1.62 to
1.98 V. Each bit is a DICE latch, so a particle strike on one storage node is
undone by the other three. It is read through a decoupled two-transistor
buffer onto a single-ended read bitline, so a read never disturbs the cell,
and written through four access devices under a write wordline that a
bootstrap lifts above VDD. Sense enable comes from a replica column of one to
four active dummies, chosen by RSEL, and a start-up controller on the 1.8 V
side chooses RSEL at power-up. The macro is meant for the always-on logic of
implants and small satellites, at 0 to 70 C.

Every figure in this datasheet is a transistor-level ngspice simulation with
the kit's continuous models. Unless a table says otherwise, the four drawn
leaves of the read path (precharge, sense_amp, sense_xor and up_shifter) are
their extracted layouts with wiring capacitance, and every other block is
its schematic with junction areas and estimated wire loads. Each table and
plot names the run that made it.

1. Function
===========

A read or write takes one clock cycle. CLK high precharges the read lines
and resets the sense amplifiers, and CLK low is the access phase. The block
diagram shows one read and one write.

::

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

Each read wordline and each dummy wordline is one NOR gate of its decoded
select and CLK, so the replica and the data row start on the same edge. The
replica line RRBL falls faster than a data RBL, and an XOR of RRBL against
RRBLB, which no read discharges, pulls the shared SEN line low. Each column
makes its own SE from SEN with a small inverter. The sense amplifier
integrates RBL against VREF on an NMOS pair into a cross-coupled pair of NOR
gates, and an up-shifter with current-limited pull-ups carries the result to
Q at 1.8 V. Word 15 is the check word of the calibration. Its read stack
carries less current than a data cell 3 sigma weak, so a setting that reads
word 15 gives every other word's read of 1 more swing. The read of 0 rests
on the sense amplifier's offset against the VREF gap, which calibration does
not change.

2. Pins
=======

2.1 Macro
---------

The macro's pins are listed in the next table. Digital inputs are 1.8 V
levels and enter through core-supply inverters.

=========  ======  ======  ==========================================
Pin        Dir     Domain  Function
=========  ======  ======  ==========================================
CLK        in      1.8 V   Clock, 1 MHz nominal, 50% duty
CE         in      1.8 V   Access enable; low makes the cycle idle
WE         in      1.8 V   High for write, low for read
A[3:0]     in      1.8 V   Word address
D[15:0]    in      1.8 V   Write data
RSEL[1:0]  in      1.8 V   Active replica dummies, k = RSEL + 1
Q[15:0]    out     1.8 V   Read data, held until the next read
VREF       in      analog  Sense reference, VDD - 50 mV
VDD        supply  core    0.54 to 0.66 V
VDD18      supply  1.8 V   1.62 to 1.98 V
VSS        supply  ground  Ground
=========  ======  ======  ==========================================

2.2 Supplies and wells
----------------------

The PMOS n-wells of the array cells (dice_cell and dice_check) are tied to
VDD18 inside the macro. The reverse body bias of 1.0 to 1.4 V cuts the
cells' off PMOS current about a hundredfold at the hot corners, so the
array holds its data at a lowered core supply and leaks little. Every
other core PMOS has its well on VDD, and the PMOS on VBST have theirs on
VBST.

VDD18 must rise no later than VDD and fall no earlier than VDD. While VDD
is up and VDD18 is not, the cells' PMOS sources forward-bias into their
wells. Every testbench either ramps both supplies together from 0 V or
starts with both at their full value.

The core supply may be lowered to 0.45 V to hold data, with CLK stopped
high, CE low and VDD18 at its normal level. Reads and writes need VDD
back in its 0.54 to 0.66 V range. Section 4.6 gives the hold figures.

2.3 Start-up controller
-----------------------

The start-up controller sits on the 1.8 V side between the user and the
macro, with the ports in the next table. After CAL_DONE it passes the user
port through to the macro unchanged.

===========================================  ===  ===================================
Pin                                          Dir  Function
===========================================  ===  ===================================
CLK                                          in   Macro clock
RST_N                                        in   Active-low reset
Q[15:0]                                      in   Macro read data
USER_CE, USER_WE, USER_A[3:0], USER_D[15:0]  in   User access port
CE, WE, A[3:0], D[15:0], RSEL[1:0]           out  Macro inputs
CAL_DONE                                     out  Calibration finished
CAL_FAIL                                     out  No replica setting read the check word
===========================================  ===  ===================================

3. Operation and timing
=======================

3.1 Cycle
---------

Inputs are launched by the 1.8 V logic on the rising edge of CLK and
captured by the macro's input latches on the falling edge, so set-up and
hold are each half a cycle. While CLK is high the read lines are precharged
to VDD, the sense amplifiers are reset, every wordline is low and the
address is decoded. Read access is measured from the falling edge of CLK to
Q at half VDD18, and Q is captured by the 1.8 V logic on the next rising
edge.

In a read the precharge devices turn off, and the selected RWL and the
selected dummy wordlines rise together. SE rises when RRBL crosses the XOR
threshold, and the sense amplifiers compare each RBL with VREF. Q holds
through precharge, writes and idle cycles.

In a write the write drivers drive WBL and WBLB, the selected WWL rises and
the bootstrap lifts it above VDD, and all four storage nodes flip. WWL falls
at the end of the access phase before the latches reopen, and WBL and WBLB
stay driven until then.

The next figure shows a write of 1 and a read of 1 in the critical column at
the typical corner. It is the column testbench of the main configuration at
typical, run by ``make plots`` at commit a2472f9 with the read path
extracted and every other block as its schematic. Each trace is scaled to
the full swing given beside its name.

.. figure:: plots/read_write_typical.png

   Write and read of word 0 in the critical column at typical (extracted
   read path, other blocks schematic; column testbench, commit a2472f9).

3.2 Calibration
---------------

Calibration starts at reset release. For k = 4, 3, 2 and 1 in turn the
controller writes 0x5A5A to word 15, reads it, writes 0xA5A5, reads it and
compares both reads. The first k that reads both words back is k_pass, and
the controller keeps one step of margin by setting k_pass - 1, which it
confirms with the same two writes and reads. CAL_FAIL is set when no k
passes, when only k = 1 passes or when the confirmation fails.

The next figure shows the calibration sequence from the same run as the
previous figure. RSEL is drawn as k.

.. figure:: plots/calibration_typical.png

   Calibration at typical (extracted read path, other blocks schematic;
   column testbench, commit a2472f9).

In the sign-off run the first trial, k = 4, passed at every corner and in
every mismatch sample, so the macro always ran with three active dummies
(sections 4.3 to 4.5). Calibration therefore took the shortest sequence,
well inside the 64 controller clocks that the specification allows.

.. include:: datasheet_tables.rst
   :start-after: .. replica begin
   :end-before: .. replica end

3.3 Start-up controller implementation
--------------------------------------

The controller is synthesised from SystemVerilog and placed and routed with
the kit's stock OpenROAD flow on sky130_fd_sc_hd (``flow/run.sh``), with
timing repaired at the ss 100 C 1.60 V and ff -40 C 1.95 V libraries. The
routed block has 157 cells, 9 of them flip-flops, on a 65.2 um square die at
39% utilisation. It is then timed with OpenSTA on the flow's extracted
parasitics, one corner at a time, with a 5% early and late derate. The
next table gives the figures of the controller_flow testbench in the
clean-clone sign-off run of commit 5a179b3.

=========================  ========  =====================================
Figure                     Value     Note
=========================  ========  =====================================
Routing violations         0         detailed router's DRC report
Worst slack, slow corner   0.913 ns  a hold check; setup slack 98.6 ns
Worst slack, fast corner   0.284 ns  a hold check; setup slack 99.6 ns
=========================  ========  =====================================

Port budgets count from the CLK pin at 1 MHz. Macro inputs must settle
200 ns before the falling edge and hold 50 ns after it, and read data is
taken 300 ns after the falling edge, the read access limit.

The controller's own testbench drives it against a behavioural macro whose
reads pass only at a chosen k and below. It covers a first pass at k = 4, 3
and 2, a pass only at k = 1, no pass, a failed confirmation at each
setting, reset during the search, during the confirmation and during the
last trial, and the user port after hand-over, and reports 0 failures. A
reset test in Icarus drives the inputs unknown or floating around reset,
with and without a clock, and finds no output unknown after reset.

4. Electrical characteristics
=============================

4.1 Corners
-----------

.. include:: datasheet_tables.rst
   :start-after: .. corners begin
   :end-before: .. corners end

4.2 Specification rows
----------------------

.. include:: datasheet_tables.rst
   :start-after: .. rows indigo_latch begin
   :end-before: .. rows indigo_latch end

.. include:: datasheet_tables.rst
   :start-after: .. rows indigo_latch_read_path begin
   :end-before: .. rows indigo_latch_read_path end

The rows that are missed or not measured stand in the project's pending list
with their reasons. In short, the swing gained by one calibration step is
too small at weak_pmos and fast, the XOR trip point moves with temperature
and supply more than one step covers, the drawn up-shifter is slower than
its 35 ns budget at slow, weak_pmos and fast, and the array's periphery
leaks more than the stretch goal at fast and weak_nmos.

4.3 Whole macro
---------------

.. include:: datasheet_tables.rst
   :start-after: .. macro begin
   :end-before: .. macro end

4.4 Critical column
-------------------

The critical column is the column farthest from the SE driver. Its check
cell (word 15) is a separate instance from the scored cell (word 0), and
the other fourteen cells hold the data that loads the read line worst.

.. include:: datasheet_tables.rst
   :start-after: .. column begin
   :end-before: .. column end

4.5 Mismatch at slow
--------------------

.. include:: datasheet_tables.rst
   :start-after: .. mismatch begin
   :end-before: .. mismatch end

Note that the specification's read access row is judged on the nominal run
at slow. Some mismatch samples are slower than its limit while still reading
without error.

4.6 Resting levels and low-supply hold
--------------------------------------

At weak_nmos an off LVT PMOS leaks about half of what an on LVT NMOS
drives, so every core gate is ratioed. SE, which the ratio lifted most, is
held by 1.8 V signals instead of by width. It has a clamp to ground gated
by PCH, the VDD18-level inverse of PCH_N, through precharge and idle
cycles. When a read's access phase starts, PCH_N lifts the floating SEN
about 30 mV over VDD through a small MIM capacitor, which keeps the SE
inverters' PMOS off until the replica XOR pulls SEN down.

The rest_hold testbench runs the critical column through an idle cycle and
a read, measures how far each node that gates a wordline, SEN, SE or the
sense latch rests from its rail, then
stops CLK high and lowers VDD to 0.45 V for 10 us and checks every word.
The NOR latch outputs of the sense amplifier are storage nodes and are
judged by what they hold off, the up-shifter's held Q. The project's rows
resting_level and low_supply_hold require the worst node within 50 mV and
no word lost, in every sample at weak_nmos and at fast (10 samples at each
in CI; 20 at each in single-bench runs, README section 2.1).

.. include:: datasheet_tables.rst
   :start-after: .. hold begin
   :end-before: .. hold end

4.7 Blocks
----------

.. include:: datasheet_tables.rst
   :start-after: .. blocks begin
   :end-before: .. blocks end

.. include:: datasheet_tables.rst
   :start-after: .. read path begin
   :end-before: .. read path end

.. include:: datasheet_tables.rst
   :start-after: .. offset begin
   :end-before: .. offset end

The failed check at slow is sample 5, whose fourth search run ngspice broke
off at its first point. Started again, as the testbench now does, that sample
passes every check with an offset of -0.12 mV, and the 20 samples of the
extracted cell at slow give 22.56 mV for the offset row, whose figure is the mean's size plus 3 sigma
(``signoff sim``, commit f482bea).

The up-shifter delay at fast is timed from the mid-VDD crossing of the
sense amplifier output, which the losing output already passes in its first
decision. In the critical column at fast the same stage takes a few
nanoseconds (section 4.4).

5. Read access against supply
=============================

.. include:: datasheet_tables.rst
   :start-after: .. access supply begin
   :end-before: .. access supply end

The column reads without error over the whole specified supply range at
both corners. At 0.50 V, below that range, the slow corner fails: the
calibration took 17 clocks and ended on one active dummy, and neither the
scored write nor the scored read completed.

The next figure plots the same record. The runs were made by
``make access-supply`` at commit a2472f9 with the read path extracted and
every other block as its schematic. Failed reads are drawn as crosses along
the top.

.. figure:: plots/access_supply.png

   Read access against core supply at typical and slow (extracted read
   path, other blocks schematic; column testbench, commit a2472f9).

6. Bit-error probability
========================

The bit-error probability comes from the model in ``model/``, a Python
package that follows the read through its equations. A precharged line of
capacitance C falls as C dV/dt = -I(V), where I(V) is the sum of the stack
currents on it, so RRBL reaches the XOR trip level after
C_RRBL times the integral of dV / I_RRBL(V), and SE follows after the XOR's own
delay. The RBL swing at SE is the fall of RBL over the same time, with the
read cell's current scaled by its strength and the other fifteen stacks
leaking. Both wordlines come from the same gate, so each line's current
starts after its own stack's response to that wordline.

Every parameter is simulated at the corner by the model testbench, through
the corner's models and the cells of the run. The read, leakage, check-word
and dummy currents against line voltage come from DC sweeps, and their
mismatch spreads from 120, 40, 40 and 60 mismatched instances. The line
capacitances come from a charge run on the column and replica netlists, the
XOR trip level from a DC sweep and its delay from the replica driven by its
own wordline gates with sixteen sense amplifiers on SEN. The offset is
bisected on 32 mismatched sense amplifiers, and the input noise is an
estimate from .noise, integrated over the measured integration time, since
ngspice has no periodic noise analysis. The same testbench runs the
transistor column of column_k.sp at the corner for the comparison.

A cell's read current is lognormal and the sense amplifier's offset and
noise are Gaussian. A read of 1 fails when the swing is under the 50 mV gap
less the amplifier's input error, and a read of 0 fails when the droop is
over it. The model calibrates as the controller does at each supply and
temperature, with the check word's median cell, and keeps k_pass - 1.
Figures under 1e-9 rest on Gaussian tails beyond six sigma, which no
sampling here reaches, and are outside the model's valid range. The read
current was sampled to about three sigma.

A calibration record over the whole range would be too long for the
transistor benches, so it comes from the model. At every corner, at the four
ends of the temperature and supply range and at every supply from 0.50 to
0.70 V, the check word passes at k = 4, the first setting tried, and the
final setting is k = 3. The one exception is weak_nmos at 0.50 V, below
the specified range, where no read is made (design review R34).

The sense margin rule is applied to all 256 cells at the final setting, at
the corner and at the four ends of the temperature and supply range, with
calibration at any of them and the read at any other. A cell 3 sigma weak
is read with the active dummies 2 sigma fast, and a 0 is read with them
2 sigma slow and fifteen leaking stacks, against the 50 mV gap less the
mean offset and 3 sigma of offset and noise. The worst margin is the
project row sense_margin, at least 0 mV at every corner.

.. include:: datasheet_tables.rst
   :start-after: .. model begin
   :end-before: .. model end

The model's offsets come from its own amplifier runs and are smaller than
those of the sense_amp testbench (section 4.7) at every corner. At weak_pmos
the critical column with mismatch reads 0 wrong in some samples at the 50 mV
gap, so the table's bit-error figures at weak_pmos do not hold.

The next figure gives the bit-error probability of a data cell's worse
stored value against supply at each corner's process and temperature,
calibrated at each supply. The supply points keep the offset and noise of
the corner's own supply, so the curves follow the currents alone. In the
specified range the read of 0 sets the probability, through the tail of the
sense amplifier offset against the 50 mV gap, and at weak_nmos, where the
model's offset sigma is 14 mV, it is about 2e-4. Word 15, the check word, is
also a user word. Its read stacks are weakened for calibration, so at
weak_nmos it is the word most likely to read wrong, and it sets most of the
chance that one of the 256 cells reads wrong there (design review R33). At 0.50 V,
below the specified range, the weak_nmos point is drawn at 1: a dummy
wordline rests above half VDD in precharge there, and no read is made
(design review R34). The weak_pmos curve rests on the same model offsets as
the table.

.. figure:: plots/error_probability.png

   Bit-error probability against core supply (model, with parameters from
   the extracted read path and schematic cells; model testbench of the
   clean-clone sign-off run of commit 5a179b3).

7. Single-event behaviour
=========================

A 70 ps pulse of 75 uA with 10 ps edges is driven into or out of one storage
node of word 0 in the critical column. In hold every node is struck with
both signs, with the cell holding 0 and holding 1. In a read of 1 the node
that drives the read stack is struck with both signs at four times (at the
RWL rise, halfway to SE, just before SE and halfway through the sense
amplifier's resolution), and the other three nodes with both signs halfway
to SE. A cell counts as flipped when any node differs 150 ns after the
strike, and a read counts as wrong when Q differs from the value written.
The cell is its schematic.

.. include:: datasheet_tables.rst
   :start-after: .. seu begin
   :end-before: .. seu end

8. Current
==========

The core current is the VDD current of the whole macro averaged over
alternating reads and writes at 1 MHz after calibration. The standby current
is the array's VDD current when idle after a checkerboard fill, with every
wordline low and the read lines precharged. The specification sets the core
current at typical only, and the standby figure is a stretch goal at fast.
At fast and weak_nmos most of the core current is the array's standby
leakage, as the two rows of the next table show.

.. include:: datasheet_tables.rst
   :start-after: .. current begin
   :end-before: .. current end

9. Drawn read path
==================

One column's read path is drawn in Magic by a Tcl script at the 17.3 um
column pitch: precharge, sense_amp with a common-centroid input pair and
dummies, sense_xor and up_shifter. Only capacitance is extracted.

.. include:: datasheet_tables.rst
   :start-after: .. layout begin
   :end-before: .. layout end

The next figure is the drawn layout (GDS) of commit 85fe341, drawn by
``make layout-png``.

.. figure:: read_path_layout.png

   Drawn read path: precharge, sense_amp, sense_xor and up_shifter (layout
   of commit 85fe341).

10. Making the figures
======================

The tables and plots of this datasheet are made by the targets in the next
table. The tables come from one ``signoff run`` of both configurations, and
the plots from their own runs under build/.

===========================  ===========================================================
Target                       Output
===========================  ===========================================================
``make datasheet-tables``    tables of sections 3 to 9, from SIGNOFF_RUNS (two folders)
``make plots``               the column run at typical and the three plots
``make access-supply``       twelve column runs, their record and the plot of section 5
``make layout-png``          the picture of section 9
``make error-probability``   the model's plot of section 6, from a signoff run
===========================  ===========================================================
