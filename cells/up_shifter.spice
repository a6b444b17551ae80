* ==============================================================================
* up_shifter.spice : core to 1.8 V level shifter that holds its state
* ==============================================================================

.subckt up_shifter IN INB Q VDD VDD18 VSS

* pull-downs from core levels
XMN1 XB IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 X  INB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current limiters
* An 8 um device with its gate at ground gives at most 2.3 uA at fs, 0 C,
* 1.98 V, below what a 10 um pull-down sinks at 0.54 V there. Its gate
* does not switch, so its large gate area stays off the latch nodes.
XML1 PA VSS VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2 PB VSS VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pull-ups
XMP1 XB X  PA VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 X  XB PB VDD18 sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer, Q follows IN
XMPO Q XB VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNO Q XB VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.ends up_shifter
