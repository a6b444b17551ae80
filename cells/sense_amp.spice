* ==============================================================================
* sense_amp.spice : precharged latch sense amplifier, RBL against VREF
* ==============================================================================

.subckt sense_amp RBL VREF SE OUT OUTB VDD VSS

* tail and input pair
* 4 um inputs give about 4.6 mV sigma of offset from the kit's Pelgrom figure
XMT  T  SE   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMI1 D1 RBL  T   VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMI2 D2 VREF T   VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58 ps=8.58

* cross-coupled latch
* NMOS at 2 um so that the low side settles against the leaking PMOS at weak_nmos
XMN3 LA LB D1  VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMN4 LB LA D2  VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMP5 LA LB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 LB LA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset while SE is low
XMR1 LA SE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 LB SE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 D1 SE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 D2 SE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters, both low in reset so the up-shifter holds Q
XMPO OUT  LB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO OUT  LB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPP OUTB LA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNP OUTB LA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sense_amp
