* ==============================================================================
* sense_amp.spice : two-stage read sense amplifier, RBL against REFL
* ==============================================================================

.subckt sense_amp RBL VREF SEN SE OUT OUTB VDD VSS

* column SE inverter
* SEN falls through NMOS on the shared line, so this is the only PMOS edge
* after the line. At weak_nmos the off PMOS still lifts SE about 60 mV
* over this NMOS, so SE is a port: the column clamps it through precharge
* and idle cycles, and the SEN lift holds it in the access phase.
XMPE SE   SEN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5  L=0.35 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMNE SE   SEN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* integrating first stage
* Two devices high only, so the inputs see most of the supply at 0.54 V.
* The 8 um pair gives 3.4 mV of threshold sigma a side; the extracted cell
* gave 6.8 to 7.8 mV of offset sigma at typical and slow, 12 to 18.5 mV at
* fast and the weak corners, in the clean-clone run of 763b13a (design
* failures 19 and 24). The tail must
* first discharge the pair's common source, which rests near VREF less a
* threshold, so it is wider than the pair.
XMT  T    SE   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12   L=0.35 ad=3.48   as=3.48   pd=24.58 ps=24.58
XMI1 DA   RBL  T   VSS sky130_fd_pr__nfet_01v8_lvt W=8    L=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMI2 DB   VREF T   VSS sky130_fd_pr__nfet_01v8_lvt W=8    L=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMRA DA   SE   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRB DB   SE   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* cross-coupled NOR latch
* The first of DA and DB to fall sets its side, so the latch compares
* arrival times. At weak_nmos the cross NMOS barely beat the leaking
* feedback PMOS near the balance point (design failure 25). Both outputs are
* low in reset, which leaves the up-shifter holding Q. The input PMOS is
* next to the output, so the stack's inner node waits at VDD and the
* output starts to rise as soon as its input falls. The NMOS are kept
* above 0.4 of the PMOS, because the input PMOS leakage at weak_nmos lifts
* both outputs in reset (0.3 V with 0.6 um NMOS).
XMP2 PA   OUTB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMP1 OUT  DB   PA  VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMN1 OUT  DB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.3  L=0.35 ad=0.377  as=0.377  pd=3.18  ps=3.18
XMN2 OUT  OUTB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.3  L=0.35 ad=0.377  as=0.377  pd=3.18  ps=3.18
XMP4 PB   OUT  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMP3 OUTB DA   PB  VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMN3 OUTB DA   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.3  L=0.35 ad=0.377  as=0.377  pd=3.18  ps=3.18
XMN4 OUTB OUT  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.3  L=0.35 ad=0.377  as=0.377  pd=3.18  ps=3.18

.ends sense_amp
