* ==============================================================================
* macro.sp : whole macro with the start-up controller in the loop
* ==============================================================================

.param period  = 1u
.param tramp   = 1u
.param release = {2.25*period}
.param horizon = {100*period}
.param tmax    = 20n
* Device bypass: a device whose terminals moved less than the tolerances
* since the last iteration keeps its last evaluation, and most of the
* array idles in any one step (Integration step of the benches, section 3).
.option bypass=1

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------
* Both supplies ramp from zero, so every latch settles from a real start and
* no operating point is solved. CLK reaches the macro and the controller
* through a kit buffer.

VVDD   vdd   0 PWL(0 0 {tramp} {vdd})
VVDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VVREF  vref  0 PWL(0 0 {tramp} {vdd-0.05})

VCLK   clk_src 0 PULSE(0 {vdd18} {period/2} 1n 1n {period/2-1n} {period})
XCLK   clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
VRST   rst_n 0 PWL(0 0 {release} 0 {release+1n} {vdd18})

* ------------------------------------------------------------------------------
* Controller and user sequence
* ------------------------------------------------------------------------------

.include $ROOT/benches/include/controller_cosim.spice

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

.include netlists/replica.spice
.include netlists/column.spice
.include netlists/array.spice
.include netlists/indigo_latch.spice

XDUT clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rsel0 rsel1
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vref vdd vdd18 0 indigo_latch

* bench-side delay of SEQ_DONE for the stop condition
RLATE seq_done seq_late 1meg
CLATE seq_late 0 100f

* output loads
CQ0  q0  0 10f
CQ1  q1  0 10f
CQ2  q2  0 10f
CQ3  q3  0 10f
CQ4  q4  0 10f
CQ5  q5  0 10f
CQ6  q6  0 10f
CQ7  q7  0 10f
CQ8  q8  0 10f
CQ9  q9  0 10f
CQ10 q10 0 10f
CQ11 q11 0 10f
CQ12 q12 0 10f
CQ13 q13 0 10f
CQ14 q14 0 10f
CQ15 q15 0 10f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The run stops 70 ns after the sequence reports done, once every status bit
* has settled (seq_late is a bench-side delay of SEQ_DONE), or at the limit. The
* read-and-write pairs run from 17 to 49 periods after CAL_DONE; core_ua
* averages the VDD current over them. A calibration that fails or never
* finishes counts as 256 errors, and cal_clocks is printed only for a
* calibration that passed.

.csparam half    = {vdd18/2}
.csparam core    = {vdd/2}
.csparam cycle   = {period}
.csparam horizon = {horizon}
.csparam tmax    = {tmax}

.control
set num_threads=1
* ngspice lowers trtol to 1 in any deck with XSPICE devices; 3 takes 30% less
* CPU and moved no error count and no row's figure by over 1.6% at typical
* and slow (Integration step of the benches, section 3).
set xtrtol=3
save clk rst_n cal_done cal_fail seq_done seq_late err0 err1 err2 err3 err4 err5 err6 err7 err8
+ i(vvdd) xdut.wwl0 xdut.xarr.xcol0.wblb
stop when v(seq_late) > $&half
tran 10n $&horizon 0 $&tmax
let last = length(time) - 1

meas tran t_release when v(rst_n)=$&half rise=1
let done_level = v(cal_done)[last]
let fail_level = v(cal_fail)[last]
let seq_level  = v(seq_done)[last]
let cal_ok = (done_level gt half) and (fail_level lt half) and (seq_level gt half)

let errors = 256
if cal_ok
  let errors = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = v(err$bit)[last]
    let errors = errors + weight*(level gt half)
    let weight = 2*weight
  end
  meas tran t_cal_done when v(cal_done)=$&half rise=1
  let cal_clocks = floor((t_cal_done - t_release)/cycle) + 1
  echo "cal_clocks = $&cal_clocks"

  let pair_from = t_cal_done + 17*cycle
  let pair_to   = t_cal_done + 49*cycle
  meas tran i_core avg i(vvdd) from=$&pair_from to=$&pair_to
  let core_ua = -i_core*1e6
  echo "core_ua = $&core_ua"

  meas tran t_wwl_fall when v(xdut.wwl0)=$&core fall=1 from=$&pair_from
  let edge_from = t_wwl_fall - cycle/2
  meas tran t_edge when v(clk)=$&half rise=1 from=$&edge_from
  meas tran t_wbl when v(xdut.xarr.xcol0.wblb)=$&core fall=1 from=$&t_edge
  let wwl_fall_ns   = (t_wwl_fall - t_edge)*1e9
  let wbl_change_ns = (t_wbl - t_edge)*1e9
  echo "wwl_fall_ns = $&wwl_fall_ns"
  echo "wbl_change_ns = $&wbl_change_ns"
end
echo "errors = $&errors"
.endc

.end
