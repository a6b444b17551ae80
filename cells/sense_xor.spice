* ==============================================================================
* sense_xor.spice : replica line XOR that pulls the shared SEN line low
* ==============================================================================

.subckt sense_xor RRBL RRBLB PCH_N SEN VDD VSS

* complements
XMPA AB RRBL  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNA AB RRBL  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPB BB RRBLB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNB BB RRBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* halves, X1 = RRBLB and not RRBL, X2 = RRBL and not RRBLB
* Each drives one NMOS gate only. The 14 um NMOS against the 3 um stack
* holds the trip down at weak_nmos, where the PMOS is fifty times the
* NMOS; it also loads RRBL and sets the replica ratio.
XMP1 P1 BB    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMP2 X1 RRBL  P1  VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMN1 X1 RRBL  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=14   L=0.35 ad=4.06   as=4.06   pd=28.58 ps=28.58
XMN2 X1 BB    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMP3 P2 AB    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMP4 X2 RRBLB P2  VDD sky130_fd_pr__pfet_01v8_lvt W=3    L=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58
XMN3 X2 RRBLB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=14   L=0.35 ad=4.06   as=4.06   pd=28.58 ps=28.58
XMN4 X2 AB    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* shared line, precharged with the read lines and pulled low through NMOS
* The line runs past 16 column SE inverters, so it falls through NMOS and
* each column makes its own SE. The 14 um drivers keep the trip to SE under
* 50 ns at slow with the 12 um sense amplifier tails on SE.
XMD1 SEN X1    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=14   L=0.35 ad=4.06   as=4.06   pd=28.58 ps=28.58
XMD2 SEN X2    VSS VSS sky130_fd_pr__nfet_01v8_lvt W=14   L=0.35 ad=4.06   as=4.06   pd=28.58 ps=28.58
XMPC SEN PCH_N VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends sense_xor
