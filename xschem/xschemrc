# ==============================================================================
# xschemrc : sky130A kit settings for the leaf cell schematics
# ==============================================================================

# kit settings
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# cell symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist the top schematic as a bare .subckt, ports in the order of its symbol.
set top_is_subckt 1

# The kit rc opens a TCP port for a waveform viewer. Leave it closed so that
# batch netlisting on a shared machine opens no sockets.
set bespice_listen_port {}
