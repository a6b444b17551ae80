# ==============================================================================
# constraint.sdc : start-up controller timing at the macro clock
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# The macro and the user logic take CLK from the same net as this block, so
# every port budget counts from the CLK pin, not from the tree inside.

set period    1000.0
set half      [expr {$period / 2}]
set macro_in  [get_ports {CE WE A[*] D[*] RSEL[*]}]
set user_in   [get_ports {USER_CE USER_WE USER_A[*] USER_D[*]}]
set status    [get_ports {CAL_DONE CAL_FAIL}]

create_clock -name CLK -period $period [get_ports CLK]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Macro read data
# ------------------------------------------------------------------------------
# Q changes only in the access phase of a read, at most 300 ns after the
# falling edge (read access limit), and is taken on the next rising edge.

set_input_delay -clock CLK -clock_fall -max 300.0 [get_ports {Q[*]}]
set_input_delay -clock CLK -clock_fall -min   0.0 [get_ports {Q[*]}]

# ------------------------------------------------------------------------------
# Macro inputs
# ------------------------------------------------------------------------------
# The core latches close on the falling edge, and the address must be decoded
# before it. 200 ns is kept for the core-supply input inverters, latch and
# decoder at the slow corner, and 50 ns of hold after the edge for the late
# CLK inside the macro.

set_output_delay -clock CLK -clock_fall -max 200.0 $macro_in
set_output_delay -clock CLK -clock_fall -min -50.0 $macro_in

# ------------------------------------------------------------------------------
# User port
# ------------------------------------------------------------------------------
# The user port is launched on the rising edge and passes the hand-over mux
# straight to the macro inputs. Its logic gets 200 ns of the half cycle,
# which leaves 100 ns for the mux beside the macro's 200 ns.

set_input_delay -clock CLK -max 200.0 $user_in
set_input_delay -clock CLK -min   0.0 $user_in

# ------------------------------------------------------------------------------
# Reset and status
# ------------------------------------------------------------------------------
# RST_N is released by a falling-edge register in the low phase, so its
# recovery check has up to half a cycle. The status flags are read by user
# logic on the next rising edge, which gets the other half.

set_input_delay -clock CLK -clock_fall -max 250.0 [get_ports RST_N]
set_input_delay -clock CLK -clock_fall -min   0.0 [get_ports RST_N]

set_output_delay -clock CLK -max $half $status
set_output_delay -clock CLK -min   0.0 $status
