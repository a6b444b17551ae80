* ==============================================================================
* boost.spice : bootstrap for the write wordline supply
* ==============================================================================

.subckt boost BOOST SWN VBST VDD VDD18 VSS

* switch gate buffer at VDD18
XMP1 SWNB SWN  VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN1 SWNB SWN  VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP2 SWG  SWNB VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN2 SWG  SWNB VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* precharge switch, VBST held at VDD outside a write
* n-well on VBST; the VDD18 gate keeps it off against the boosted node
XMS VBST SWG VDD VBST sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plate driver
* The NMOS is wide so that the plate is down before the switch closes.
XMP3 PLB   BOOST VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2  L=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMN3 PLB   BOOST VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4  L=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMP4 PLATE PLB   VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMN4 PLATE PLB   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58

* bootstrap capacitor, about 1 pF against 0.4 pF on VBST
XC1 VBST PLATE sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends boost
