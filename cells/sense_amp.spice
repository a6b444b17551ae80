* ==============================================================================
* sense_amp.spice : two-stage read sense amplifier, RBL against REFL
* ==============================================================================

.subckt sense_amp RBL VREF SEN OUT OUTB VDD VSS

* column SE inverter
* SEN falls through NMOS on the shared line, so this is the only PMOS edge
* after the line. The NMOS is kept above two thirds of the PMOS so that the
* PMOS leakage at weak_nmos cannot lift SE in the precharge phase.
XMPE SE   SEN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMNE SE   SEN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* integrating first stage
* Two devices high only, so the inputs see most of the supply at 0.54 V.
* The 6 um pair keeps the offset near 6.5 mV sigma at slow.
XMT  T    SE   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMI1 DA   RBL  T   VSS sky130_fd_pr__nfet_01v8_lvt W=6    L=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMI2 DB   VREF T   VSS sky130_fd_pr__nfet_01v8_lvt W=6    L=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMRA DA   SE   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB DB   SE   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled NOR latch
* The first of DA and DB to fall sets its side, so the latch compares
* arrival times and has no ratioed fight at any corner. Both outputs are
* low in reset, which leaves the up-shifter holding Q.
XMP1 PA   DB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMP2 OUT  OUTB PA  VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMN1 OUT  DB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN2 OUT  OUTB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMP3 PB   DA   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMP4 OUTB OUT  PB  VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMN3 OUTB DA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN4 OUTB OUT  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58

.ends sense_amp
