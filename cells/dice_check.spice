* ==============================================================================
* dice_check.spice : check-word DICE cell with a weakened read stack
* ==============================================================================

.subckt dice_check WBL WBLB WWL RWL RBL VDD VSS VNW

* PMOS wells on VNW, tied to VDD18 as in dice_cell

* storage, as in dice_cell
XMP1 X1 X4 VDD VNW sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X1 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP2 X2 X1 VDD VNW sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 X2 X3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP3 X3 X2 VDD VNW sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 X3 X4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP4 X4 X3 VDD VNW sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN4 X4 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* write access, as in dice_cell
XMA1 WBL  WWL X1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2 WBLB WWL X2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3 WBL  WWL X3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4 WBLB WWL X4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack of four
* Four 1 um devices in series carry 0.46 to 0.49 of the two-device stack
* at every corner, under the 0.55 of a cell 3 sigma weak, and their larger
* area keeps their own spread below that of a data cell. The device on RBL
* and the one on RWL match dice_cell, so the column and wordline loads are
* unchanged.
XMR1 RBL RWL RN1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 RN1 X1  RN2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 RN2 X1  RN3 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 RN3 X1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dice_check
