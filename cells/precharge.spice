* ==============================================================================
* precharge.spice : read line precharge to the core supply
* ==============================================================================

.subckt precharge PCH_N LINE VDD

* PCH_N swings 0 to VDD18, so the off device sees VGS = VDD - VDD18 and its
* leakage stays far below one read stack even at weak_nmos
XMP1 LINE PCH_N VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends precharge
