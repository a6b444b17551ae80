* ==============================================================================
* sense_xor.spice : replica line XOR that raises sense enable
* ==============================================================================

.subckt sense_xor RRBL RRBLB SE VDD VSS

* input inverters
XMPA AB RRBL  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA AB RRBL  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPB BB RRBLB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB BB RRBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58

* XOR as OR of two NORs, RRBL and not RRBLB, not RRBL and RRBLB
* With RRBLB at VDD the trip is set by X1 alone: three stacked 0.84 um PMOS
* against an 8 um NMOS. That ratio puts the trip at or below mid-rail at
* every corner, fs included, so the RRBL drop at the trip, and with it the
* RBL swing for a held RSEL, moves little with temperature. A lighter NMOS
* left the trip 60 mV under VDD at fs, 0.54 V, and 130 mV at 0.66 V. The
* drop still follows the supply, by about 0.65 of a change in VDD.
XMP1 P1 RRBL  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 P4 RRBL  P1  VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP8 P5 RRBL  P4  VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 X1 BB    P5  VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 X1 RRBL  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8    L=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMN2 X1 BB    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMP3 P2 RRBLB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP9 P6 RRBLB P2  VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP10 P7 RRBLB P6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 X2 AB    P7  VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3 X2 RRBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8    L=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMN4 X2 AB    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMP5 P3 X1    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMP6 XN X2    P3  VDD sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMN5 XN X1    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMN6 XN X2    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* SE driver into 16 sense amplifier tails
* Equal widths, not skewed: at weak_nmos a wider PMOS would leak SE high.
XMPS SE XN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS SE XN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sense_xor
