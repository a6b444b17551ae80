* ==============================================================================
* row_decoder.spice : static 4-to-16 decoder with read and write wordlines
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Logic is NOR-based throughout. At weak_nmos an off LVT PMOS leaks half
* the on current of an LVT NMOS, so stacked NMOS (NAND) pull-downs lose;
* parallel NMOS against stacked PMOS keep every low level clean.

.subckt row_decoder_inv A Y VDD VSS
XMP   Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMN   Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
.ends row_decoder_inv

.subckt row_decoder_nor2 A B Y VDD VSS
XMPA  P1    A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMPB  Y     B     P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNA  Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNB  Y     B     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
.ends row_decoder_nor2

* final row gate and wordline driver
* Only the enable input moves after the falling edge; the predecoded lines
* settle during precharge. The driver charges 16 read gates.
.subckt row_decoder_gate SAB SBB ENB WL VDD VSS
XMPA  P1    SAB   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMPB  P2    SBB   P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMPC  WLN   ENB   P2    VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMNA  WLN   SAB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNB  WLN   SBB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNC  WLN   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMPI  WLB   WLN   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNI  WLB   WLN   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMPD  WL    WLB   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMND  WL    WLB   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58 
.ends row_decoder_gate

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt row_decoder A0 A1 A2 A3 RDENB WWINB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD VSS

* address complements
XI0 A0 A0B VDD VSS row_decoder_inv
XI1 A1 A1B VDD VSS row_decoder_inv
XI2 A2 A2B VDD VSS row_decoder_inv
XI3 A3 A3B VDD VSS row_decoder_inv

* predecode
XPA0 A1  A0  PA0 VDD VSS row_decoder_nor2
XPA1 A1  A0B PA1 VDD VSS row_decoder_nor2
XPA2 A1B A0  PA2 VDD VSS row_decoder_nor2
XPA3 A1B A0B PA3 VDD VSS row_decoder_nor2
XPB0 A3  A2  PB0 VDD VSS row_decoder_nor2
XPB1 A3  A2B PB1 VDD VSS row_decoder_nor2
XPB2 A3B A2  PB2 VDD VSS row_decoder_nor2
XPB3 A3B A2B PB3 VDD VSS row_decoder_nor2
* active-low copies for the row gates
XNA0 PA0 PAB0 VDD VSS row_decoder_inv
XNA1 PA1 PAB1 VDD VSS row_decoder_inv
XNA2 PA2 PAB2 VDD VSS row_decoder_inv
XNA3 PA3 PAB3 VDD VSS row_decoder_inv
XNB0 PB0 PBB0 VDD VSS row_decoder_inv
XNB1 PB1 PBB1 VDD VSS row_decoder_inv
XNB2 PB2 PBB2 VDD VSS row_decoder_inv
XNB3 PB3 PBB3 VDD VSS row_decoder_inv

* read wordlines
XR0  PAB0 PBB0 RDENB RWL0  VDD VSS row_decoder_gate
XR1  PAB1 PBB0 RDENB RWL1  VDD VSS row_decoder_gate
XR2  PAB2 PBB0 RDENB RWL2  VDD VSS row_decoder_gate
XR3  PAB3 PBB0 RDENB RWL3  VDD VSS row_decoder_gate
XR4  PAB0 PBB1 RDENB RWL4  VDD VSS row_decoder_gate
XR5  PAB1 PBB1 RDENB RWL5  VDD VSS row_decoder_gate
XR6  PAB2 PBB1 RDENB RWL6  VDD VSS row_decoder_gate
XR7  PAB3 PBB1 RDENB RWL7  VDD VSS row_decoder_gate
XR8  PAB0 PBB2 RDENB RWL8  VDD VSS row_decoder_gate
XR9  PAB1 PBB2 RDENB RWL9  VDD VSS row_decoder_gate
XR10 PAB2 PBB2 RDENB RWL10 VDD VSS row_decoder_gate
XR11 PAB3 PBB2 RDENB RWL11 VDD VSS row_decoder_gate
XR12 PAB0 PBB3 RDENB RWL12 VDD VSS row_decoder_gate
XR13 PAB1 PBB3 RDENB RWL13 VDD VSS row_decoder_gate
XR14 PAB2 PBB3 RDENB RWL14 VDD VSS row_decoder_gate
XR15 PAB3 PBB3 RDENB RWL15 VDD VSS row_decoder_gate

* write selects to the wwl drivers
XW0  PAB0 PBB0 WWINB SEL0  VDD VSS row_decoder_gate
XW1  PAB1 PBB0 WWINB SEL1  VDD VSS row_decoder_gate
XW2  PAB2 PBB0 WWINB SEL2  VDD VSS row_decoder_gate
XW3  PAB3 PBB0 WWINB SEL3  VDD VSS row_decoder_gate
XW4  PAB0 PBB1 WWINB SEL4  VDD VSS row_decoder_gate
XW5  PAB1 PBB1 WWINB SEL5  VDD VSS row_decoder_gate
XW6  PAB2 PBB1 WWINB SEL6  VDD VSS row_decoder_gate
XW7  PAB3 PBB1 WWINB SEL7  VDD VSS row_decoder_gate
XW8  PAB0 PBB2 WWINB SEL8  VDD VSS row_decoder_gate
XW9  PAB1 PBB2 WWINB SEL9  VDD VSS row_decoder_gate
XW10 PAB2 PBB2 WWINB SEL10 VDD VSS row_decoder_gate
XW11 PAB3 PBB2 WWINB SEL11 VDD VSS row_decoder_gate
XW12 PAB0 PBB3 WWINB SEL12 VDD VSS row_decoder_gate
XW13 PAB1 PBB3 WWINB SEL13 VDD VSS row_decoder_gate
XW14 PAB2 PBB3 WWINB SEL14 VDD VSS row_decoder_gate
XW15 PAB3 PBB3 WWINB SEL15 VDD VSS row_decoder_gate

.ends row_decoder
