# ==============================================================================
# corners.tcl : routed controller slack at one corner
# ==============================================================================

read_liberty $::env(CORNER_LIB)
read_verilog $::env(ROUTED_NETLIST)
link_design startup_controller
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]

# The 5% derate of the SDC is set again, so that the figures never rest on it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

read_spef $::env(ROUTED_SPEF)

# ------------------------------------------------------------------------------
# Completeness
# ------------------------------------------------------------------------------
# An unconstrained endpoint or a routed net without parasitics would flatter
# the slack, so either stops the run. The tree's dummy loads drive no net and
# are passed over.

if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing {}
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq "" || [$pin net] ne "NULL"} { lappend missing $name }
}
if {[llength $missing]} {
    error "drivers without routed parasitics: $missing"
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "no constrained path gives a slack ($value)"
    }
}
puts [format "corner slack %.3f setup %.3f hold %.3f" [expr {min($setup, $hold)}] $setup $hold]
