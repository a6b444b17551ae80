* ==============================================================================
* column_cosim.spice : column driver in d_cosim, sc_hd pin buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog to digital
* ------------------------------------------------------------------------------

acolumn_in [ clk rst_n q15 ] [ column_clk column_rst_n column_q15 ] column_adc

.model column_adc adc_bridge in_low={vdd18/2} in_high={vdd18/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Fill, controller and scored cycles
* ------------------------------------------------------------------------------
* Each d_cosim vector is MSB first. signoff puts the project's root in place of
* $ROOT; the image comes from make cosim-column. Icarus runs one simulation in
* each ngspice process, so the including deck holds no other Icarus d_cosim.

acolumn [ column_clk column_rst_n column_q15 ]
+ [ column_ce column_we column_a3 column_a2 column_a1 column_a0 column_d15
+ column_d14 column_d13 column_d12 column_d11 column_d10 column_d9 column_d8
+ column_d7 column_d6 column_d5 column_d4 column_d3 column_d2 column_d1
+ column_d0 column_rsel1 column_rsel0 column_cal_done column_cal_fail
+ column_cal_rst_n column_score column_seq_done column_err1 column_err0
+ column_k1 column_k0 ]
+ column_driver

.model column_driver d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/column_driver.vvp"]

* ------------------------------------------------------------------------------
* Digital to analog
* ------------------------------------------------------------------------------
* k1 and k0 are the controller's RSEL, brought out apart from the pins.

acolumn_pins [ column_ce column_we column_a3 column_a2 column_a1 column_a0
+ column_d15 column_d14 column_d13 column_d12 column_d11 column_d10 column_d9
+ column_d8 column_d7 column_d6 column_d5 column_d4 column_d3 column_d2
+ column_d1 column_d0 column_rsel1 column_rsel0 ]
+ [ column_ce_drv column_we_drv column_a3_drv column_a2_drv column_a1_drv
+ column_a0_drv column_d15_drv d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1
+ d0 column_rsel1_drv column_rsel0_drv ]
+ column_dac

acolumn_status [ column_cal_done column_cal_fail column_cal_rst_n
+ column_score column_seq_done column_err1 column_err0 column_k1 column_k0 ]
+ [ cal_done cal_fail cal_rst_n score seq_done err1 err0 k1 k0 ]
+ column_dac

.model column_dac dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2}
+ t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Pin buffers
* ------------------------------------------------------------------------------
* Each macro pin is driven by a kit buffer from vdd18, so the macro sees real
* edges and a real source impedance rather than the ideal bridge. signoff drops
* a deck's own include of the kit's cells and supplies the buffer itself.
*
* D0 to D14 are driven by the bridge alone. Their latches feed columns that
* the critical macro leaves out, and buffers there, 90 of some 1700
* transistors, moved no figure.

xcolumn_ce    column_ce_drv    0 0 vdd18 vdd18 ce    sky130_fd_sc_hd__buf_2
xcolumn_we    column_we_drv    0 0 vdd18 vdd18 we    sky130_fd_sc_hd__buf_2
xcolumn_a3    column_a3_drv    0 0 vdd18 vdd18 a3    sky130_fd_sc_hd__buf_2
xcolumn_a2    column_a2_drv    0 0 vdd18 vdd18 a2    sky130_fd_sc_hd__buf_2
xcolumn_a1    column_a1_drv    0 0 vdd18 vdd18 a1    sky130_fd_sc_hd__buf_2
xcolumn_a0    column_a0_drv    0 0 vdd18 vdd18 a0    sky130_fd_sc_hd__buf_2
xcolumn_d15   column_d15_drv   0 0 vdd18 vdd18 d15   sky130_fd_sc_hd__buf_2
xcolumn_rsel1 column_rsel1_drv 0 0 vdd18 vdd18 rsel1 sky130_fd_sc_hd__buf_2
xcolumn_rsel0 column_rsel0_drv 0 0 vdd18 vdd18 rsel0 sky130_fd_sc_hd__buf_2
