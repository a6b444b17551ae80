* ==============================================================================
* rest_hold.sp : resting levels of gating nodes, then low-supply hold
* ==============================================================================

.param period = 1u
.param tmax   = 8n
.param vhold  = 0.45

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* The supplies stand at their full value from the first instant and the
* run starts from the stored data below, with uic. CLK starts high, so that
* the write window stays shut while the input latches settle; a run that
* started low wrote word 0 from the unsettled latches at fast. Edges come at
* half microseconds: one idle access phase settles (falling edge 1 us), one
* idle cycle is measured (1.5 us), word 0 is read (2.5 us) and one more idle
* cycle follows (3.5 us). CLK then stops high, with the read lines precharged and
* every wordline down, and the core supply falls to 0.45 V for 10 us.
* VREF follows VDD. VDD18 stays at the corner's value throughout, so it is
* never below VDD.

VVDD   vdd   0 PWL(0 {vdd} 4u {vdd} 5u {vhold} 15u {vhold} 16u {vdd})
VVDD18 vdd18 0 {vdd18}
VVREF  vref  0 PWL(0 {vdd-0.05} 4u {vdd-0.05} 5u {vhold-0.05} 15u {vhold-0.05} 16u {vdd-0.05})

VCLK clk_src 0 PWL(0 {vdd18} 1u {vdd18} {1u+1n} 0
+ 1.5u 0 {1.5u+1n} {vdd18} 2u {vdd18} {2u+1n} 0
+ 2.5u 0 {2.5u+1n} {vdd18} 3u {vdd18} {3u+1n} 0
+ 3.5u 0 {3.5u+1n} {vdd18})
VCE  ce_src  0 PWL(0 0 2.52u 0 {2.52u+2n} {vdd18} 3.52u {vdd18} {3.52u+2n} 0)
VLOW low     0 0

XBCLK clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
XBCE  ce_src  0 0 vdd18 vdd18 ce  sky130_fd_sc_hd__buf_2
XBLOW low     0 0 vdd18 vdd18 lo  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro, critical column
* ------------------------------------------------------------------------------
* RSEL = 2 (k = 3), so DWL3 stays down through the read.

.include netlists/replica.spice
.include netlists/column.spice
.include netlists/array_critical.spice
.include netlists/indigo_latch_critical.spice

XDUT clk ce lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo vdd18
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vref vdd vdd18 0 indigo_latch_critical
CQ15 q15 0 10f

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------
* Even words hold 1 and odd words 0, so both states of the cell are held.

.ic v(xdut.xarr.xcol15.xc0.x1)={vdd}  v(xdut.xarr.xcol15.xc0.x2)=0  v(xdut.xarr.xcol15.xc0.x3)={vdd}  v(xdut.xarr.xcol15.xc0.x4)=0
.ic v(xdut.xarr.xcol15.xc1.x1)=0  v(xdut.xarr.xcol15.xc1.x2)={vdd}  v(xdut.xarr.xcol15.xc1.x3)=0  v(xdut.xarr.xcol15.xc1.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc2.x1)={vdd}  v(xdut.xarr.xcol15.xc2.x2)=0  v(xdut.xarr.xcol15.xc2.x3)={vdd}  v(xdut.xarr.xcol15.xc2.x4)=0
.ic v(xdut.xarr.xcol15.xc3.x1)=0  v(xdut.xarr.xcol15.xc3.x2)={vdd}  v(xdut.xarr.xcol15.xc3.x3)=0  v(xdut.xarr.xcol15.xc3.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc4.x1)={vdd}  v(xdut.xarr.xcol15.xc4.x2)=0  v(xdut.xarr.xcol15.xc4.x3)={vdd}  v(xdut.xarr.xcol15.xc4.x4)=0
.ic v(xdut.xarr.xcol15.xc5.x1)=0  v(xdut.xarr.xcol15.xc5.x2)={vdd}  v(xdut.xarr.xcol15.xc5.x3)=0  v(xdut.xarr.xcol15.xc5.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc6.x1)={vdd}  v(xdut.xarr.xcol15.xc6.x2)=0  v(xdut.xarr.xcol15.xc6.x3)={vdd}  v(xdut.xarr.xcol15.xc6.x4)=0
.ic v(xdut.xarr.xcol15.xc7.x1)=0  v(xdut.xarr.xcol15.xc7.x2)={vdd}  v(xdut.xarr.xcol15.xc7.x3)=0  v(xdut.xarr.xcol15.xc7.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc8.x1)={vdd}  v(xdut.xarr.xcol15.xc8.x2)=0  v(xdut.xarr.xcol15.xc8.x3)={vdd}  v(xdut.xarr.xcol15.xc8.x4)=0
.ic v(xdut.xarr.xcol15.xc9.x1)=0  v(xdut.xarr.xcol15.xc9.x2)={vdd}  v(xdut.xarr.xcol15.xc9.x3)=0  v(xdut.xarr.xcol15.xc9.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc10.x1)={vdd} v(xdut.xarr.xcol15.xc10.x2)=0 v(xdut.xarr.xcol15.xc10.x3)={vdd} v(xdut.xarr.xcol15.xc10.x4)=0
.ic v(xdut.xarr.xcol15.xc11.x1)=0 v(xdut.xarr.xcol15.xc11.x2)={vdd} v(xdut.xarr.xcol15.xc11.x3)=0 v(xdut.xarr.xcol15.xc11.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc12.x1)={vdd} v(xdut.xarr.xcol15.xc12.x2)=0 v(xdut.xarr.xcol15.xc12.x3)={vdd} v(xdut.xarr.xcol15.xc12.x4)=0
.ic v(xdut.xarr.xcol15.xc13.x1)=0 v(xdut.xarr.xcol15.xc13.x2)={vdd} v(xdut.xarr.xcol15.xc13.x3)=0 v(xdut.xarr.xcol15.xc13.x4)={vdd}
.ic v(xdut.xarr.xcol15.xc14.x1)={vdd} v(xdut.xarr.xcol15.xc14.x2)=0 v(xdut.xarr.xcol15.xc14.x3)={vdd} v(xdut.xarr.xcol15.xc14.x4)=0
.ic v(xdut.xarr.xcol15.xc15.x1)=0 v(xdut.xarr.xcol15.xc15.x2)={vdd} v(xdut.xarr.xcol15.xc15.x3)=0 v(xdut.xarr.xcol15.xc15.x4)={vdd}

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Low-resting nodes are judged by their highest level and high-resting
* nodes by their drop under VDD, in the measured idle cycle (1.5 to 2.5 us),
* in the read's precharge phase (2.5 to 3 us) and in its access phase until
* they are meant to move. Wordlines that the read leaves down are judged
* through the whole access phase, the selected wordline and the three active
* dummies only in precharge. The sense nodes are judged until the replica's
* DWL0 reaches half VDD, and SE until the XOR starts to pull SEN, which it
* does once SEN falls back through VDD after the lift at the start of the
* access phase.
*
* DA and DB, which gate the sense amplifier's NOR latch, count with the
* wordlines and the SE path. The NOR latch outputs are storage nodes of that
* latch and are judged as the cell is, by what their resting low level
* holds off: latch_low_mv is their highest level and q_hold_mv the droop of
* the up-shifter's held 1 on Q in the idle cycle after the read.
*
* After the hold each cell must still hold its word. hold_margin_mv is the
* smallest split between the two node pairs of any cell at the end of the
* low supply, and shows how far the weakest cell is from losing its data.

.csparam supply = {vdd}
.csparam half   = {vdd/2}
.csparam near   = {0.9*vdd}
.csparam tmax   = {tmax}
.csparam vdd18  = {vdd18}

.control
set num_threads=1
save xdut.rwl0 xdut.rwl1 xdut.rwl2 xdut.rwl3 xdut.rwl4 xdut.rwl5 xdut.rwl6 xdut.rwl7
save xdut.rwl8 xdut.rwl9 xdut.rwl10 xdut.rwl11 xdut.rwl12 xdut.rwl13 xdut.rwl14 xdut.rwl15
save xdut.wwl0 xdut.wwl1 xdut.wwl2 xdut.wwl3 xdut.wwl4 xdut.wwl5 xdut.wwl6 xdut.wwl7
save xdut.wwl8 xdut.wwl9 xdut.wwl10 xdut.wwl11 xdut.wwl12 xdut.wwl13 xdut.wwl14 xdut.wwl15
save xdut.dwl0 xdut.dwl1 xdut.dwl2 xdut.dwl3
save xdut.xarr.sen xdut.xarr.xrep.xsx.x1 xdut.xarr.xrep.xsx.x2
save xdut.xarr.xcol15.se xdut.xarr.xcol15.xsa.da xdut.xarr.xcol15.xsa.db
save xdut.xarr.xcol15.sao xdut.xarr.xcol15.saob q15
save xdut.xarr.xcol15.xc0.x1 xdut.xarr.xcol15.xc0.x2 xdut.xarr.xcol15.xc0.x3 xdut.xarr.xcol15.xc0.x4
save xdut.xarr.xcol15.xc1.x1 xdut.xarr.xcol15.xc1.x2 xdut.xarr.xcol15.xc1.x3 xdut.xarr.xcol15.xc1.x4
save xdut.xarr.xcol15.xc2.x1 xdut.xarr.xcol15.xc2.x2 xdut.xarr.xcol15.xc2.x3 xdut.xarr.xcol15.xc2.x4
save xdut.xarr.xcol15.xc3.x1 xdut.xarr.xcol15.xc3.x2 xdut.xarr.xcol15.xc3.x3 xdut.xarr.xcol15.xc3.x4
save xdut.xarr.xcol15.xc4.x1 xdut.xarr.xcol15.xc4.x2 xdut.xarr.xcol15.xc4.x3 xdut.xarr.xcol15.xc4.x4
save xdut.xarr.xcol15.xc5.x1 xdut.xarr.xcol15.xc5.x2 xdut.xarr.xcol15.xc5.x3 xdut.xarr.xcol15.xc5.x4
save xdut.xarr.xcol15.xc6.x1 xdut.xarr.xcol15.xc6.x2 xdut.xarr.xcol15.xc6.x3 xdut.xarr.xcol15.xc6.x4
save xdut.xarr.xcol15.xc7.x1 xdut.xarr.xcol15.xc7.x2 xdut.xarr.xcol15.xc7.x3 xdut.xarr.xcol15.xc7.x4
save xdut.xarr.xcol15.xc8.x1 xdut.xarr.xcol15.xc8.x2 xdut.xarr.xcol15.xc8.x3 xdut.xarr.xcol15.xc8.x4
save xdut.xarr.xcol15.xc9.x1 xdut.xarr.xcol15.xc9.x2 xdut.xarr.xcol15.xc9.x3 xdut.xarr.xcol15.xc9.x4
save xdut.xarr.xcol15.xc10.x1 xdut.xarr.xcol15.xc10.x2 xdut.xarr.xcol15.xc10.x3 xdut.xarr.xcol15.xc10.x4
save xdut.xarr.xcol15.xc11.x1 xdut.xarr.xcol15.xc11.x2 xdut.xarr.xcol15.xc11.x3 xdut.xarr.xcol15.xc11.x4
save xdut.xarr.xcol15.xc12.x1 xdut.xarr.xcol15.xc12.x2 xdut.xarr.xcol15.xc12.x3 xdut.xarr.xcol15.xc12.x4
save xdut.xarr.xcol15.xc13.x1 xdut.xarr.xcol15.xc13.x2 xdut.xarr.xcol15.xc13.x3 xdut.xarr.xcol15.xc13.x4
save xdut.xarr.xcol15.xc14.x1 xdut.xarr.xcol15.xc14.x2 xdut.xarr.xcol15.xc14.x3 xdut.xarr.xcol15.xc14.x4
save xdut.xarr.xcol15.xc15.x1 xdut.xarr.xcol15.xc15.x2 xdut.xarr.xcol15.xc15.x3 xdut.xarr.xcol15.xc15.x4

tran 0.1n 16.5u 0 $&tmax uic

* launch and trip of the read
let t_dwl  = -1
let t_trip = -1
let t_pull = -1
meas tran t_dwl when v(xdut.dwl0)=$&half rise=1 from=3u to=3.5u
meas tran t_trip when v(xdut.xarr.sen)=$&near fall=1 from=3u to=3.5u
meas tran t_pull when v(xdut.xarr.sen)=$&supply fall=1 from=3u to=3.5u
let bench_errors = (t_dwl le 3e-6) + (t_trip le 3e-6) + (t_pull le 3e-6)

* resting levels
let worst = 0
let wordline_mv = 0
let sense_mv = 0
let latch_mv = 0
let gate_mv = 0
let level = 0
if bench_errors eq 0
  foreach node rwl0 dwl0 dwl1 dwl2
    meas tran level max v(xdut.$node) from=1.5u to=3u
    let wordline_mv = max(wordline_mv, level*1e3)
  end
  foreach node rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 dwl3
    meas tran level max v(xdut.$node) from=1.5u to=3.5u
    let wordline_mv = max(wordline_mv, level*1e3)
  end
  foreach node xrep.xsx.x1 xrep.xsx.x2
    meas tran level max v(xdut.xarr.$node) from=1.5u to=$&t_dwl
    let sense_mv = max(sense_mv, level*1e3)
  end
  meas tran level min v(xdut.xarr.sen) from=1.5u to=$&t_dwl
  let sense_mv = max(sense_mv, (supply - level)*1e3)
  meas tran level max v(xdut.xarr.xcol15.se) from=1.5u to=$&t_pull
  let sense_mv = max(sense_mv, level*1e3)
  foreach node sao saob
    meas tran level max v(xdut.xarr.xcol15.$node) from=1.5u to=$&t_dwl
    let latch_mv = max(latch_mv, level*1e3)
  end
  foreach node xsa.da xsa.db
    meas tran level min v(xdut.xarr.xcol15.$node) from=1.5u to=$&t_dwl
    let gate_mv = max(gate_mv, (supply - level)*1e3)
  end
  meas tran level min v(q15) from=3.6u to=4u
  let q_hold_mv = (vdd18 - level)*1e3
  let worst = max(wordline_mv, max(sense_mv, gate_mv))
  echo "rest_wordline_mv = $&wordline_mv"
  echo "rest_sense_mv = $&sense_mv"
  echo "rest_latch_gate_mv = $&gate_mv"
  echo "rest_mv = $&worst"
  echo "latch_low_mv = $&latch_mv"
  echo "q_hold_mv = $&q_hold_mv"
end

* hold at low supply
let hold_errors = 0
let margin = 1
let held = 0
let want = 0
set column = xdut.xarr.xcol15.xc
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set cell = $column$word
  let want = ($word % 2) eq 0
  foreach moment 16.4u 14.9u
    foreach node 1 2 3 4
      set storage = .x$node
      set path = $cell$storage
      meas tran x$node find v($path) at=$moment
    end
    if $moment eq 16.4u
      let held = ((x1 gt x2) eq want) & ((x3 gt x4) eq want)
      let hold_errors = hold_errors + (1 - held)
    else
      let margin = min(margin, min(abs(x1 - x2), abs(x3 - x4)))
    end
  end
end
let hold_margin_mv = margin*1e3
echo "bench_errors = $&bench_errors"
echo "hold_errors = $&hold_errors"
echo "hold_margin_mv = $&hold_margin_mv"
.endc

.end
