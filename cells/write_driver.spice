* ==============================================================================
* write_driver.spice : static write bitline driver
* ==============================================================================

.subckt write_driver DATA WREN WBL WBLB VDD VSS

* input inverters
XMP1 DATAB DATA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 DATAB DATA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 WRENB WREN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 WRENB WREN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WBL = DATA and WREN
* Outside a write both lines are driven low, never left floating.
XMP3 PW   DATAB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 WBL  WRENB PW  VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 WBL  DATAB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 WBL  WRENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WBLB = not DATA and WREN
XMP5 PWB  DATA  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 WBLB WRENB PWB VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 WBLB DATA  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6 WBLB WRENB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends write_driver
