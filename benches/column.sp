* ==============================================================================
* column.sp : critical column, calibrated, then scored writes and reads
* ==============================================================================

.param period    = 1u
.param release   = {0.25*period}
.param run_limit = {22*period}
.param tmax      = 8n
* Device bypass: a device whose terminals moved less than the tolerances
* since the last iteration keeps its last evaluation, and most of the
* array idles in any one step (Integration step of the benches, section 3).
.option bypass=1

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------
* The supplies stand at their full value from the first instant and the
* transient runs from initial conditions, with the column's stored data set
* by column_preset.spice; every latch other than the cells settles in the
* quarter cycle before reset is released.

vvdd   vdd     0 {vdd}
vvdd18 vdd18   0 {vdd18}
vvref  vref    0 {vdd-0.05}
vclk   clk_src 0 pulse(0 {vdd18} {period/2} 1n 1n {period/2-1n} {period})
vrst   rst_n   0 pwl(0 0 {release} 0 {release+1n} {vdd18})

xclk clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

.include $ROOT/benches/include/column_cosim.spice
.include $ROOT/benches/include/column_preset.spice

* ------------------------------------------------------------------------------
* Macro with its critical column
* ------------------------------------------------------------------------------

.include $ROOT/netlists/indigo_latch_critical.spice
.include $ROOT/netlists/array_critical.spice
.include $ROOT/netlists/column.spice
.include $ROOT/netlists/replica.spice

xdut clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ rsel0 rsel1
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vref vdd vdd18 0 indigo_latch_critical

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The run stops when SEQ_DONE rises, on the falling edge that closes the
* window of the read of 1. run_limit only bounds a sequence that never ends,
* a cycle past the longest calibration and its scored cycles. The scored
* cycles start on the rising edge of SCORE, which is CAL_DONE. They write 0,
* read 0, write 1 and read 1, one falling clock edge each.
*
* Each measure that can fail starts from -1, and a figure is printed only
* when all that it rests on was found. cal_clocks and k_final are printed
* only after a calibration that passed, and cal_fail in every run. errors then gains 100
* for a sequence that did not end or a figure that could not be measured,
* and 2 for a calibration that failed or did not end.

.csparam cycle  = {period}
.csparam tmax   = {tmax}
.csparam finish = {run_limit}
.csparam supply = {vdd}
.csparam half   = {vdd/2}
.csparam half18 = {vdd18/2}
.csparam high18 = {0.8*vdd18}

.control
set num_threads=1
* ngspice lowers trtol to 1 in any deck with XSPICE devices; 2 takes about
* 20% less CPU and moved no count and no figure by over 2% at the five
* corners (Integration step of the benches, section 3).
set xtrtol=2
save clk cal_rst_n cal_done cal_fail score seq_done err1 err0 k1 k0 q15
save xdut.rwl0 xdut.xarr.xcol15.se xdut.xarr.xcol15.sao
save xdut.xarr.xcol15.rbl xdut.xarr.xcol15.refl
save xdut.xarr.xcol15.xc0.x1 xdut.xarr.xcol15.xc0.x2
save xdut.xarr.xcol15.xc0.x3 xdut.xarr.xcol15.xc0.x4
save xdut.wwl0 xdut.wwl15 xdut.rwl15 rsel0 rsel1

stop when v(seq_done) > $&high18
tran 1n $&finish 0 $&tmax uic

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata column_waves.txt clk rsel0 rsel1 cal_done cal_fail score xdut.wwl0 xdut.wwl15 xdut.rwl0 xdut.rwl15 xdut.xarr.xcol15.rbl xdut.xarr.xcol15.se xdut.xarr.xcol15.sao q15 xdut.xarr.xcol15.xc0.x1

foreach name t_seq_done t_cal_done t_w0_x1 t_w0_x2 t_w0_x3 t_w0_x4 t_w1_x1 t_w1_x2 t_w1_x3 t_w1_x4 t_q0 t_q1 t_rwl1 t_se1 t_sao1 t_se0
  let $name = -1
end
let missing = 0

* sequence and calibration
meas tran t_seq_done when v(seq_done)=$&half18 rise=1
meas tran t_cal_done when v(cal_done)=$&half18 rise=1

let last     = length(time) - 1
let finished = t_seq_done gt 0
let cal_ok   = (v(cal_done)[last] gt half18) & (v(cal_fail)[last] lt half18)
let wrong    = (v(err0)[last] gt half18) + 2*(v(err1)[last] gt half18)

if cal_ok & (t_cal_done gt 0)
  meas tran t_cal_start when v(cal_rst_n)=$&half18 rise=1
  let cal_clocks = floor((t_cal_done - t_cal_start)/cycle) + 1
  echo "cal_clocks = $&cal_clocks"
  let k_final = 2*(v(k1)[last] gt half18) + (v(k0)[last] gt half18) + 1
  echo "k_final = $&k_final"
end
let cal_failed = 1 - cal_ok
echo "cal_fail = $&cal_failed"

if t_seq_done gt 0
  * scored cycles
  meas tran t_score when v(score)=$&half18 rise=1
  meas tran t_w0 when v(clk)=$&half18 fall=1 from=$&t_score
  meas tran t_r0 when v(clk)=$&half18 fall=2 from=$&t_score
  meas tran t_w1 when v(clk)=$&half18 fall=3 from=$&t_score
  meas tran t_r1 when v(clk)=$&half18 fall=4 from=$&t_score
  let t_r0_end = t_r0 + cycle
  let t_r1_end = t_r1 + cycle

  * writes, the last of the four nodes of word 0
  meas tran t_w0_x1 when v(xdut.xarr.xcol15.xc0.x1)=$&half fall=1 from=$&t_w0 to=$&t_r0
  meas tran t_w0_x2 when v(xdut.xarr.xcol15.xc0.x2)=$&half rise=1 from=$&t_w0 to=$&t_r0
  meas tran t_w0_x3 when v(xdut.xarr.xcol15.xc0.x3)=$&half fall=1 from=$&t_w0 to=$&t_r0
  meas tran t_w0_x4 when v(xdut.xarr.xcol15.xc0.x4)=$&half rise=1 from=$&t_w0 to=$&t_r0
  meas tran t_w1_x1 when v(xdut.xarr.xcol15.xc0.x1)=$&half rise=1 from=$&t_w1 to=$&t_r1
  meas tran t_w1_x2 when v(xdut.xarr.xcol15.xc0.x2)=$&half fall=1 from=$&t_w1 to=$&t_r1
  meas tran t_w1_x3 when v(xdut.xarr.xcol15.xc0.x3)=$&half rise=1 from=$&t_w1 to=$&t_r1
  meas tran t_w1_x4 when v(xdut.xarr.xcol15.xc0.x4)=$&half fall=1 from=$&t_w1 to=$&t_r1
  let w0_first = min(min(t_w0_x1, t_w0_x2), min(t_w0_x3, t_w0_x4))
  let w1_first = min(min(t_w1_x1, t_w1_x2), min(t_w1_x3, t_w1_x4))
  let w0_last  = max(max(t_w0_x1, t_w0_x2), max(t_w0_x3, t_w0_x4))
  let w1_last  = max(max(t_w1_x1, t_w1_x2), max(t_w1_x3, t_w1_x4))
  if (w0_first gt 0) & (w1_first gt 0)
    let write_ns = max(w0_last - t_w0, w1_last - t_w1)*1e9
    echo "write_ns = $&write_ns"
  else
    let missing = missing + 1
  end

  * read access
  * The window runs to the next falling edge, so that a late Q15 is still
  * timed; the driver has already scored it wrong at the rising edge.
  meas tran t_q0 when v(q15)=$&half18 fall=1 from=$&t_r0 to=$&t_r0_end
  meas tran t_q1 when v(q15)=$&half18 rise=1 from=$&t_r1 to=$&t_r1_end
  if (t_q0 gt 0) & (t_q1 gt 0)
    let access_ns = max(t_q0 - t_r0, t_q1 - t_r1)*1e9
    echo "access_ns = $&access_ns"
  else
    let missing = missing + 1
  end

  * transitions of Q15 through mid-VDD18 in each read window; a read makes
  * at most one, and a glitch on Q shows as two or more
  let q_high   = v(q15) gt half18
  let q_change = abs(q_high[1,last] - q_high[0,last-1])
  let q_time   = time[1,last]
  let in_r0    = (q_time gt t_r0) & (q_time le t_r0_end)
  let in_r1    = (q_time gt t_r1) & (q_time le t_r1_end)
  let q_edges0 = floor(mean(q_change*in_r0)*length(q_change) + 0.5)
  let q_edges1 = floor(mean(q_change*in_r1)*length(q_change) + 0.5)
  let q_edges  = max(q_edges0, q_edges1)
  echo "q_edges = $&q_edges"

  * stages of the read of 1
  meas tran t_rwl1 when v(xdut.rwl0)=$&half rise=1 from=$&t_r1 to=$&t_r1_end
  meas tran t_se1 when v(xdut.xarr.xcol15.se)=$&half rise=1 from=$&t_r1 to=$&t_r1_end
  meas tran t_sao1 when v(xdut.xarr.xcol15.sao)=$&half rise=1 from=$&t_r1 to=$&t_r1_end
  if (t_rwl1 gt 0) & (t_se1 gt 0) & (t_sao1 gt 0) & (t_q1 gt 0)
    let clk_to_rwl_ns = (t_rwl1 - t_r1)*1e9
    let rwl_to_se_ns  = (t_se1 - t_rwl1)*1e9
    let se_to_sa_ns   = (t_sao1 - t_se1)*1e9
    let sa_to_q_ns    = (t_q1 - t_sao1)*1e9
    echo "clk_to_rwl_ns = $&clk_to_rwl_ns"
    echo "rwl_to_se_ns = $&rwl_to_se_ns"
    echo "se_to_sa_ns = $&se_to_sa_ns"
    echo "sa_to_q_ns = $&sa_to_q_ns"
  else
    let missing = missing + 1
  end

  * data line at sense enable
  * ref_gap_mv is RBL above REFL in the read of 0, the margin that the
  * leaking stacks of words 1 to 15 eat into.
  if t_se1 gt 0
    meas tran rbl_at_se1 find v(xdut.xarr.xcol15.rbl) at=$&t_se1
    let rbl_swing_mv = (supply - rbl_at_se1)*1e3
    echo "rbl_swing_mv = $&rbl_swing_mv"
  else
    let missing = missing + 1
  end
  meas tran t_se0 when v(xdut.xarr.xcol15.se)=$&half rise=1 from=$&t_r0 to=$&t_r0_end
  if t_se0 gt 0
    meas tran refl_at_se0 find v(xdut.xarr.xcol15.refl) at=$&t_se0
    meas tran rbl_at_se0 find v(xdut.xarr.xcol15.rbl) at=$&t_se0
    let ref_gap_mv = (rbl_at_se0 - refl_at_se0)*1e3
    echo "ref_gap_mv = $&ref_gap_mv"
  else
    let missing = missing + 1
  end
end

let errors = wrong + 2*(1 - cal_ok) + 100*(1 - finished) + 100*(missing gt 0)
echo "errors = $&errors"
.endc

.end
