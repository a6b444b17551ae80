* ==============================================================================
* dice_cell.spice : DICE bit cell with decoupled read buffer
* ==============================================================================
* Reference netlist; the xschem schematic xschem/dice_cell.sch is netlisted
* from the same devices by make.

.subckt dice_cell WBL WBLB WWL RWL RBL VDD VSS

* storage, X1 = X3 = Q and X2 = X4 = QB
* NMOS at three times the PMOS width. The LVT PMOS is 5 to 50 times
* stronger; with 0.84 um NMOS the cell powered up at fast into a stable
* state with all four nodes at 0.47 V, drawing 2 uA through every cell.
XMP1 X1 X4 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X1 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1 
XMP2 X2 X1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 X2 X3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1 
XMP3 X3 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 X3 X4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1 
XMP4 X4 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 X4 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1 

* write access, one per node; minimum width, the boosted gate gives the drive
XMA1 WBL  WWL X1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 WBLB WWL X2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 WBL  WWL X3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 WBLB WWL X4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read buffer on X1, discharges RBL when Q is high
* 1 um keeps sigma(ln I) of the stack near 0.2
XMR1 RBL RWL RN  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 RN  X1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dice_cell
