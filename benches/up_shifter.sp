* ==============================================================================
* up_shifter.sp : up-shifter delay and state hold
* ==============================================================================

.param tmax = 0.5n

* ------------------------------------------------------------------------------
* Sense amplifier driver, shifter and load
* ------------------------------------------------------------------------------
* The shifter's inputs come from its real driver, a sense amplifier, which
* decides three times: RBL above VREF (Q low), below it (Q rises) and above
* it again (Q falls). Each decision starts when PCH_N rises through a kit
* buffer and RRBL ramps down, so that sense_xor pulls SEN low. Between
* decisions the amplifier is in reset with both outputs low, which the
* shifter must hold through: for 1 us with Q high and 1 us with Q low.
* Q drives 10 fF of wire and a kit buffer, its next stage on the 1.8 V side.

VVDD   vdd   0 {vdd}
VVDD18 vdd18 0 {vdd18}
VVREF  vref  0 {vdd-0.05}
VRBL   rbl   0 PWL(0 {vdd} 350n {vdd} 360n {vdd-0.15} 800n {vdd-0.15} 810n {vdd})
VPCH   pch_src 0 PWL(0 0 40n 0 41n {vdd18} 300n {vdd18} 301n 0
+                    400n 0 401n {vdd18} 700n {vdd18} 701n 0
+                    1700n 0 1701n {vdd18} 2000n {vdd18} 2001n 0)
VRRBL  rrbl  0 PWL(0 {vdd} 50n {vdd} 70n 0 300n 0 320n {vdd}
+                  410n {vdd} 430n 0 700n 0 720n {vdd}
+                  1710n {vdd} 1730n 0 2000n 0 2020n {vdd})

XBP pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2
XSX rrbl vdd pch_n sen vdd 0 sense_xor
CW_SEN sen 0 62f
XSA rbl vref sen se in inb vdd 0 sense_amp

XUS in inb q vdd vdd18 0 up_shifter
CQ q 0 10f
XBQ q 0 0 vdd18 vdd18 q_next sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------
* delay_ns is the worse of IN rising to Q rising and INB rising to Q
* falling, input at mid-VDD, Q at mid-VDD18. hold_mv is the larger of Q's
* distance from VDD18 and from 0 V at the end of each 1 us hold.

.csparam tmax = {tmax}
.csparam half = {vdd/2}
.csparam half18 = {vdd18/2}
.csparam top18 = {vdd18}

.control
set num_threads=1
save in inb q
tran 0.1n 3000n 0 $&tmax
meas tran t_in when v(in)=$&half rise=1
meas tran t_rise when v(q)=$&half18 rise=1 td=400n
meas tran t_inb when v(inb)=$&half rise=2
meas tran t_fall when v(q)=$&half18 fall=1 td=1700n
meas tran q_high find v(q) at=1700n
meas tran q_low find v(q) at=3000n
let rise_ns = (t_rise - t_in)*1e9
let fall_ns = (t_fall - t_inb)*1e9
let delays = vector(2)
let delays[0] = rise_ns
let delays[1] = fall_ns
let delay_ns = maximum(delays)
let offsets = vector(2)
let offsets[0] = (top18 - q_high)*1000
let offsets[1] = q_low*1000
let hold_mv = maximum(offsets)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "hold_mv = $&hold_mv"
.endc

.end
