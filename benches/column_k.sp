* ==============================================================================
* column_k.sp : critical column, sense enable and swing at k from 1 to 4
* ==============================================================================

.param period    = 1u
.param release   = {0.25*period}
.param run_limit = {12*period}
.param tmax      = 8n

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

.include $ROOT/benches/include/column_sweep_cosim.spice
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
* The run stops as soon as SEQ_DONE rises; run_limit only bounds a sequence
* that never ends. The reads follow the rising edge of MARK, one falling clock
* edge each, at k = 1 to 4 or, in a run whose driver is given +k=N, at k = N
* alone. The k of the first read comes from the RSEL pins.
*
* Each measure that can fail starts from -1, and the figures of a read are
* printed only when SE rose in its access phase. swing_growth is the swing
* with three active dummies over that with four, printed only when all four
* reads gave one.

.csparam cycle  = {period}
.csparam tmax   = {tmax}
.csparam finish = {run_limit}
.csparam supply = {vdd}
.csparam half   = {vdd/2}
.csparam half18 = {vdd18/2}
.csparam high18 = {0.8*vdd18}

.control
set num_threads=1
save clk mark seq_done wrong1 wrong2 wrong3 wrong4 rsel0 rsel1
save xdut.xarr.xcol15.se xdut.xarr.xcol15.rbl

stop when v(seq_done) > $&high18
tran 1n $&finish 0 $&tmax uic

let t_seq_done = -1
meas tran t_seq_done when v(seq_done)=$&half18 rise=1

if t_seq_done gt 0
  meas tran t_mark when v(mark)=$&half18 rise=1
  let last  = length(time) - 1
  let wrong = 0
  let swings = vector(4)
  let found = 0

  * k of the first read and number of reads
  let t_first = t_mark + cycle/4
  meas tran rsel1_first find v(rsel1) at=$&t_first
  meas tran rsel0_first find v(rsel0) at=$&t_first
  let k_first = 2*(rsel1_first gt half18) + (rsel0_first gt half18) + 1
  let reads   = floor((t_seq_done - t_mark)/cycle + 0.5)

  foreach k 1 2 3 4
    let position = $k - k_first + 1
    if (position ge 1) & (position le reads)
      let t_se   = -1
      let t_from = t_mark + (position - 1)*cycle
      meas tran t_read when v(clk)=$&half18 fall=1 from=$&t_from
      let t_read_end = t_read + cycle/2
      meas tran t_se when v(xdut.xarr.xcol15.se)=$&half rise=1 from=$&t_read to=$&t_read_end
      if t_se gt 0
        meas tran rbl_at_se find v(xdut.xarr.xcol15.rbl) at=$&t_se
        let se_ns    = (t_se - t_read)*1e9
        let swing_mv = (supply - rbl_at_se)*1e3
        echo "se_ns_k$k = $&se_ns"
        echo "swing_mv_k$k = $&swing_mv"
        let swings[$k - 1] = swing_mv
        let found = found + 1
      end
      let wrong_k = (v(wrong$k)[last] gt half18)
      echo "wrong_k$k = $&wrong_k"
      let wrong = wrong + wrong_k
    end
  end

  echo "wrong_reads = $&wrong"

  * growth of the swing for one calibration step, four dummies to three
  if found eq 4
    let swing_growth = swings[2]/swings[3]
    echo "swing_growth = $&swing_growth"
  end
end
.endc

.end
