* ==============================================================================
* column_sweep_cosim.spice : k sweep driver in d_cosim, sc_hd pin buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Analog to digital
* ------------------------------------------------------------------------------

asweep_in [ clk rst_n q15 ] [ sweep_clk sweep_rst_n sweep_q15 ] sweep_adc

.model sweep_adc adc_bridge in_low={vdd18/2} in_high={vdd18/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Fill and reads at each k
* ------------------------------------------------------------------------------
* Each d_cosim vector is MSB first. signoff puts the project's root in place of
* $ROOT; the image comes from make cosim-column. Icarus runs one simulation in
* each ngspice process, so the including deck holds no other Icarus d_cosim.

asweep [ sweep_clk sweep_rst_n sweep_q15 ]
+ [ sweep_ce sweep_we sweep_a3 sweep_a2 sweep_a1 sweep_a0 sweep_d15 sweep_d14
+ sweep_d13 sweep_d12 sweep_d11 sweep_d10 sweep_d9 sweep_d8 sweep_d7 sweep_d6
+ sweep_d5 sweep_d4 sweep_d3 sweep_d2 sweep_d1 sweep_d0 sweep_rsel1
+ sweep_rsel0 sweep_mark sweep_seq_done sweep_wrong4 sweep_wrong3
+ sweep_wrong2 sweep_wrong1 ]
+ sweep_driver

.model sweep_driver d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/cosim/column_sweep.vvp"]

* ------------------------------------------------------------------------------
* Digital to analog
* ------------------------------------------------------------------------------
* wrongN flags a read of 1 at k = N that returned 0.

asweep_pins [ sweep_ce sweep_we sweep_a3 sweep_a2 sweep_a1 sweep_a0 sweep_d15
+ sweep_d14 sweep_d13 sweep_d12 sweep_d11 sweep_d10 sweep_d9 sweep_d8 sweep_d7
+ sweep_d6 sweep_d5 sweep_d4 sweep_d3 sweep_d2 sweep_d1 sweep_d0 sweep_rsel1
+ sweep_rsel0 ]
+ [ sweep_ce_drv sweep_we_drv sweep_a3_drv sweep_a2_drv sweep_a1_drv
+ sweep_a0_drv sweep_d15_drv d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1
+ d0 sweep_rsel1_drv sweep_rsel0_drv ]
+ sweep_dac

asweep_status [ sweep_mark sweep_seq_done sweep_wrong4 sweep_wrong3
+ sweep_wrong2 sweep_wrong1 ]
+ [ mark seq_done wrong4 wrong3 wrong2 wrong1 ]
+ sweep_dac

.model sweep_dac dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2}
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

xsweep_ce    sweep_ce_drv    0 0 vdd18 vdd18 ce    sky130_fd_sc_hd__buf_2
xsweep_we    sweep_we_drv    0 0 vdd18 vdd18 we    sky130_fd_sc_hd__buf_2
xsweep_a3    sweep_a3_drv    0 0 vdd18 vdd18 a3    sky130_fd_sc_hd__buf_2
xsweep_a2    sweep_a2_drv    0 0 vdd18 vdd18 a2    sky130_fd_sc_hd__buf_2
xsweep_a1    sweep_a1_drv    0 0 vdd18 vdd18 a1    sky130_fd_sc_hd__buf_2
xsweep_a0    sweep_a0_drv    0 0 vdd18 vdd18 a0    sky130_fd_sc_hd__buf_2
xsweep_d15   sweep_d15_drv   0 0 vdd18 vdd18 d15   sky130_fd_sc_hd__buf_2
xsweep_rsel1 sweep_rsel1_drv 0 0 vdd18 vdd18 rsel1 sky130_fd_sc_hd__buf_2
xsweep_rsel0 sweep_rsel0_drv 0 0 vdd18 vdd18 rsel0 sky130_fd_sc_hd__buf_2
