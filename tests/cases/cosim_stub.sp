* ==============================================================================
* cosim_stub.sp : controller harness against a digital macro stand-in
* ==============================================================================

.param period     = 1u
.param release    = {2.25*period}
.param stop       = {90*period}
.param stub_fault = 0

* ------------------------------------------------------------------------------
* Supply, clock and reset
* ------------------------------------------------------------------------------

vvdd18 vdd18 0 {vdd18}
vclk   clk   0 pulse(0 {vdd18} {period/2} 1n 1n {period/2-1n} {period})
vrst   rst_n 0 pwl(0 0 {release} 0 {release+1n} {vdd18})

.include $ROOT/benches/include/controller_cosim.spice

* ------------------------------------------------------------------------------
* Macro stand-in
* ------------------------------------------------------------------------------
* A d_ram behind the buffered pins. It writes in the first 100 ns of the
* access phase and its read data pass a latch that is open through the access
* phase. Both close within 30 ps of the rising edge, well before the pins
* launched on that edge arrive through the buffers.
* Reads at k = 4 flip bit 0, so the search passes at k = 3 and settles on
* RSEL = 1. stub_fault = 1 holds address bit 3 high, which aliases words 0-7
* onto 8-15 and costs 128 bits.

vfault fault 0 {stub_fault*vdd18}

astub_in [ clk vdd18 fault ce we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 rsel1 rsel0 ]
+ [ s_clk s_one s_fault s_ce s_we s_a3 s_a2 s_a1 s_a0 s_d15 s_d14 s_d13 s_d12
+ s_d11 s_d10 s_d9 s_d8 s_d7 s_d6 s_d5 s_d4 s_d3 s_d2 s_d1 s_d0 s_rsel1
+ s_rsel0 ]
+ stub_adc

astub_window s_clk               s_window   stub_window
astub_nclk   s_clk               s_nclk     stub_inv
astub_nwe    s_we                s_nwe      stub_inv
astub_wr     [s_nclk s_window s_ce s_we] s_wr stub_and
astub_rd     [s_nclk s_ce s_nwe] s_rd       stub_and
astub_k4     [s_rsel1 s_rsel0]   s_k4       stub_and
astub_alias  [s_a3 s_fault]      s_a3f      stub_or

astub_ram [ s_d15 s_d14 s_d13 s_d12 s_d11 s_d10 s_d9 s_d8 s_d7 s_d6 s_d5 s_d4
+ s_d3 s_d2 s_d1 s_d0 ]
+ [ s_m15 s_m14 s_m13 s_m12 s_m11 s_m10 s_m9 s_m8 s_m7 s_m6 s_m5 s_m4 s_m3
+ s_m2 s_m1 s_m0 ]
+ [s_a0 s_a1 s_a2 s_a3f] s_wr [s_one] stub_ram

astub_sense [s_m0 s_k4] s_x0 stub_xor

astub_q15 s_m15 s_rd NULL NULL s_q15 NULL stub_latch
astub_q14 s_m14 s_rd NULL NULL s_q14 NULL stub_latch
astub_q13 s_m13 s_rd NULL NULL s_q13 NULL stub_latch
astub_q12 s_m12 s_rd NULL NULL s_q12 NULL stub_latch
astub_q11 s_m11 s_rd NULL NULL s_q11 NULL stub_latch
astub_q10 s_m10 s_rd NULL NULL s_q10 NULL stub_latch
astub_q9  s_m9  s_rd NULL NULL s_q9  NULL stub_latch
astub_q8  s_m8  s_rd NULL NULL s_q8  NULL stub_latch
astub_q7  s_m7  s_rd NULL NULL s_q7  NULL stub_latch
astub_q6  s_m6  s_rd NULL NULL s_q6  NULL stub_latch
astub_q5  s_m5  s_rd NULL NULL s_q5  NULL stub_latch
astub_q4  s_m4  s_rd NULL NULL s_q4  NULL stub_latch
astub_q3  s_m3  s_rd NULL NULL s_q3  NULL stub_latch
astub_q2  s_m2  s_rd NULL NULL s_q2  NULL stub_latch
astub_q1  s_m1  s_rd NULL NULL s_q1  NULL stub_latch
astub_q0  s_x0  s_rd NULL NULL s_q0  NULL stub_latch

astub_out [ s_q15 s_q14 s_q13 s_q12 s_q11 s_q10 s_q9 s_q8 s_q7 s_q6 s_q5 s_q4
+ s_q3 s_q2 s_q1 s_q0 ]
+ [ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ]
+ stub_dac

.model stub_adc    adc_bridge in_low={vdd18/2} in_high={vdd18/2} rise_delay=10p fall_delay=10p
.model stub_dac    dac_bridge out_low=0 out_high={vdd18} t_rise=1n t_fall=1n
.model stub_inv    d_inverter rise_delay=10p fall_delay=10p
.model stub_and    d_and      rise_delay=10p fall_delay=10p
.model stub_or     d_or       rise_delay=10p fall_delay=10p
.model stub_xor    d_xor      rise_delay=100n fall_delay=100n
.model stub_window d_buffer   rise_delay=100n fall_delay=100n
.model stub_ram    d_ram      read_delay=100n ic=0
.model stub_latch  d_dlatch   data_delay=10p enable_delay=10p ic=0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.csparam half    = {vdd18/2}
.csparam low     = {0.1*vdd18}
.csparam high    = {0.9*vdd18}
.csparam cycle   = {period}
.csparam finish  = {stop}
.csparam settled = {stop - period/4}

.control
set num_threads=1
save clk rst_n ce cal_done cal_fail seq_done err0 err1 err2 err3 err4 err5 err6 err7 err8
tran 2n $&finish

meas tran t_release  when v(rst_n)=$&half rise=1
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran t_seq_done when v(seq_done)=$&half rise=1
meas tran fail_level find v(cal_fail) at=$&settled
meas tran clk_edge   when v(clk)=$&half rise=1 from=$&t_release
meas tran ce_edge    when v(ce)=$&half rise=1 from=$&clk_edge
meas tran ce_low     when v(ce)=$&low rise=1 from=$&clk_edge
meas tran ce_high    when v(ce)=$&high rise=1 from=$&clk_edge

* weighted sum of the error bits
let errors = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  meas tran level find v(err$bit) at=$&settled
  let errors = errors + weight*(level gt half)
  let weight = 2*weight
end

let cal_clocks   = floor((t_cal_done - t_release)/cycle) + 1
let fail_flag    = fail_level gt half
let seq_us       = t_seq_done*1e6
let pin_delay_ps = (ce_edge - clk_edge)*1e12
let pin_rise_ps  = (ce_high - ce_low)*1e12

echo "cal_clocks = $&cal_clocks"
echo "cal_fail = $&fail_flag"
echo "errors = $&errors"
echo "seq_done_us = $&seq_us"
echo "pin_delay_ps = $&pin_delay_ps"
echo "pin_rise_ps = $&pin_rise_ps"
.endc

.end
