* ==============================================================================
* replica_active.spice : replica cell that discharges its line when read
* ==============================================================================

.subckt replica_active RWL RBL VDD VSS

* read stack of dice_cell with the read node tied high
* the storage devices carry no signal here and are left out
XMR1 RBL RWL RN  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 RN  VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends replica_active
