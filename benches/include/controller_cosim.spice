* ==============================================================================
* controller_cosim.spice : startup controller in d_cosim, sc_hd pin buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog to digital
* ------------------------------------------------------------------------------

acosim_in [ clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ]
+ [ cosim_clk cosim_rst_n cosim_q15 cosim_q14 cosim_q13 cosim_q12 cosim_q11
+ cosim_q10 cosim_q9 cosim_q8 cosim_q7 cosim_q6 cosim_q5 cosim_q4 cosim_q3
+ cosim_q2 cosim_q1 cosim_q0 ]
+ cosim_adc

.model cosim_adc adc_bridge in_low={vdd18/2} in_high={vdd18/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Controller, user sequence and checker
* ------------------------------------------------------------------------------
* Each d_cosim vector is MSB first. signoff puts the project's root in place of
* $ROOT; the image comes from make cosim. Icarus runs one simulation in each
* ngspice process, so the including deck holds no other Icarus d_cosim.

acosim [ cosim_clk cosim_rst_n cosim_q15 cosim_q14 cosim_q13 cosim_q12
+ cosim_q11 cosim_q10 cosim_q9 cosim_q8 cosim_q7 cosim_q6 cosim_q5 cosim_q4
+ cosim_q3 cosim_q2 cosim_q1 cosim_q0 ]
+ [ cosim_ce cosim_we cosim_a3 cosim_a2 cosim_a1 cosim_a0 cosim_d15 cosim_d14
+ cosim_d13 cosim_d12 cosim_d11 cosim_d10 cosim_d9 cosim_d8 cosim_d7 cosim_d6
+ cosim_d5 cosim_d4 cosim_d3 cosim_d2 cosim_d1 cosim_d0 cosim_rsel1
+ cosim_rsel0 cosim_cal_done cosim_cal_fail cosim_seq_done cosim_err8
+ cosim_err7 cosim_err6 cosim_err5 cosim_err4 cosim_err3 cosim_err2 cosim_err1
+ cosim_err0 ]
+ cosim_driver

.model cosim_driver d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/macro_driver.vvp"]

* ------------------------------------------------------------------------------
* Digital to analog
* ------------------------------------------------------------------------------

acosim_pins [ cosim_ce cosim_we cosim_a3 cosim_a2 cosim_a1 cosim_a0 cosim_d15
+ cosim_d14 cosim_d13 cosim_d12 cosim_d11 cosim_d10 cosim_d9 cosim_d8 cosim_d7
+ cosim_d6 cosim_d5 cosim_d4 cosim_d3 cosim_d2 cosim_d1 cosim_d0 cosim_rsel1
+ cosim_rsel0 ]
+ [ cosim_ce_drv cosim_we_drv cosim_a3_drv cosim_a2_drv cosim_a1_drv
+ cosim_a0_drv cosim_d15_drv cosim_d14_drv cosim_d13_drv cosim_d12_drv
+ cosim_d11_drv cosim_d10_drv cosim_d9_drv cosim_d8_drv cosim_d7_drv
+ cosim_d6_drv cosim_d5_drv cosim_d4_drv cosim_d3_drv cosim_d2_drv
+ cosim_d1_drv cosim_d0_drv cosim_rsel1_drv cosim_rsel0_drv ]
+ cosim_dac

acosim_status [ cosim_cal_done cosim_cal_fail cosim_seq_done cosim_err8
+ cosim_err7 cosim_err6 cosim_err5 cosim_err4 cosim_err3 cosim_err2 cosim_err1
+ cosim_err0 ]
+ [ cal_done cal_fail seq_done err8 err7 err6 err5 err4 err3 err2 err1 err0 ]
+ cosim_dac

.model cosim_dac dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2}
+ t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Pin buffers
* ------------------------------------------------------------------------------
* Each macro pin is driven by a kit buffer from vdd18, so the macro sees real
* edges and a real source impedance rather than the ideal bridge. signoff drops
* a deck's own include of the kit's cells and supplies the buffer itself.

xcosim_ce    cosim_ce_drv    0 0 vdd18 vdd18 ce    sky130_fd_sc_hd__buf_2
xcosim_we    cosim_we_drv    0 0 vdd18 vdd18 we    sky130_fd_sc_hd__buf_2
xcosim_a3    cosim_a3_drv    0 0 vdd18 vdd18 a3    sky130_fd_sc_hd__buf_2
xcosim_a2    cosim_a2_drv    0 0 vdd18 vdd18 a2    sky130_fd_sc_hd__buf_2
xcosim_a1    cosim_a1_drv    0 0 vdd18 vdd18 a1    sky130_fd_sc_hd__buf_2
xcosim_a0    cosim_a0_drv    0 0 vdd18 vdd18 a0    sky130_fd_sc_hd__buf_2
xcosim_d15   cosim_d15_drv   0 0 vdd18 vdd18 d15   sky130_fd_sc_hd__buf_2
xcosim_d14   cosim_d14_drv   0 0 vdd18 vdd18 d14   sky130_fd_sc_hd__buf_2
xcosim_d13   cosim_d13_drv   0 0 vdd18 vdd18 d13   sky130_fd_sc_hd__buf_2
xcosim_d12   cosim_d12_drv   0 0 vdd18 vdd18 d12   sky130_fd_sc_hd__buf_2
xcosim_d11   cosim_d11_drv   0 0 vdd18 vdd18 d11   sky130_fd_sc_hd__buf_2
xcosim_d10   cosim_d10_drv   0 0 vdd18 vdd18 d10   sky130_fd_sc_hd__buf_2
xcosim_d9    cosim_d9_drv    0 0 vdd18 vdd18 d9    sky130_fd_sc_hd__buf_2
xcosim_d8    cosim_d8_drv    0 0 vdd18 vdd18 d8    sky130_fd_sc_hd__buf_2
xcosim_d7    cosim_d7_drv    0 0 vdd18 vdd18 d7    sky130_fd_sc_hd__buf_2
xcosim_d6    cosim_d6_drv    0 0 vdd18 vdd18 d6    sky130_fd_sc_hd__buf_2
xcosim_d5    cosim_d5_drv    0 0 vdd18 vdd18 d5    sky130_fd_sc_hd__buf_2
xcosim_d4    cosim_d4_drv    0 0 vdd18 vdd18 d4    sky130_fd_sc_hd__buf_2
xcosim_d3    cosim_d3_drv    0 0 vdd18 vdd18 d3    sky130_fd_sc_hd__buf_2
xcosim_d2    cosim_d2_drv    0 0 vdd18 vdd18 d2    sky130_fd_sc_hd__buf_2
xcosim_d1    cosim_d1_drv    0 0 vdd18 vdd18 d1    sky130_fd_sc_hd__buf_2
xcosim_d0    cosim_d0_drv    0 0 vdd18 vdd18 d0    sky130_fd_sc_hd__buf_2
xcosim_rsel1 cosim_rsel1_drv 0 0 vdd18 vdd18 rsel1 sky130_fd_sc_hd__buf_2
xcosim_rsel0 cosim_rsel0_drv 0 0 vdd18 vdd18 rsel0 sky130_fd_sc_hd__buf_2
