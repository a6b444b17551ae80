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

.subckt row_decoder_nor3 A B C Y VDD VSS
XMPA  P1    A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMPB  P2    B     P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMPC  Y     C     P2    VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMNA  Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNB  Y     B     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNC  Y     C     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
.ends row_decoder_nor3

* read wordline driver
* The row select settles in the precharge phase, so only CLK moves after
* the falling edge. CLK swings to VDD18: its PMOS is hard off in the
* precharge phase and its NMOS holds the line low with a 1.8 V gate.
.subckt row_decoder_gate SB CLK WL VDD VSS
XMPS  P1    SB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58 
XMPC  WL    CLK   P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58 
XMNS  WL    SB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNC  WL    CLK   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58 
.ends row_decoder_gate

* write select gate and driver
* Only the enable input moves after the falling edge; the predecoded lines
* settle during precharge.
.subckt row_decoder_sel_gate SAB SBB ENB WL VDD VSS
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
.ends row_decoder_sel_gate

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt row_decoder A0 A1 A2 A3 READB CLK WWINB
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

* read-qualified predecode of the upper address bits
XQB0 A3  A2  READB PR0 VDD VSS row_decoder_nor3
XQB1 A3  A2B READB PR1 VDD VSS row_decoder_nor3
XQB2 A3B A2  READB PR2 VDD VSS row_decoder_nor3
XQB3 A3B A2B READB PR3 VDD VSS row_decoder_nor3
XRB0 PR0 PRB0 VDD VSS row_decoder_inv
XRB1 PR1 PRB1 VDD VSS row_decoder_inv
XRB2 PR2 PRB2 VDD VSS row_decoder_inv
XRB3 PR3 PRB3 VDD VSS row_decoder_inv

* read row selects, settled before the falling edge
XS0  PAB0 PRB0 RS0  VDD VSS row_decoder_nor2
XS1  PAB1 PRB0 RS1  VDD VSS row_decoder_nor2
XS2  PAB2 PRB0 RS2  VDD VSS row_decoder_nor2
XS3  PAB3 PRB0 RS3  VDD VSS row_decoder_nor2
XS4  PAB0 PRB1 RS4  VDD VSS row_decoder_nor2
XS5  PAB1 PRB1 RS5  VDD VSS row_decoder_nor2
XS6  PAB2 PRB1 RS6  VDD VSS row_decoder_nor2
XS7  PAB3 PRB1 RS7  VDD VSS row_decoder_nor2
XS8  PAB0 PRB2 RS8  VDD VSS row_decoder_nor2
XS9  PAB1 PRB2 RS9  VDD VSS row_decoder_nor2
XS10 PAB2 PRB2 RS10 VDD VSS row_decoder_nor2
XS11 PAB3 PRB2 RS11 VDD VSS row_decoder_nor2
XS12 PAB0 PRB3 RS12 VDD VSS row_decoder_nor2
XS13 PAB1 PRB3 RS13 VDD VSS row_decoder_nor2
XS14 PAB2 PRB3 RS14 VDD VSS row_decoder_nor2
XS15 PAB3 PRB3 RS15 VDD VSS row_decoder_nor2
XSB0 RS0  RSB0  VDD VSS row_decoder_inv
XSB1 RS1  RSB1  VDD VSS row_decoder_inv
XSB2 RS2  RSB2  VDD VSS row_decoder_inv
XSB3 RS3  RSB3  VDD VSS row_decoder_inv
XSB4 RS4  RSB4  VDD VSS row_decoder_inv
XSB5 RS5  RSB5  VDD VSS row_decoder_inv
XSB6 RS6  RSB6  VDD VSS row_decoder_inv
XSB7 RS7  RSB7  VDD VSS row_decoder_inv
XSB8 RS8  RSB8  VDD VSS row_decoder_inv
XSB9 RS9  RSB9  VDD VSS row_decoder_inv
XSB10 RS10 RSB10 VDD VSS row_decoder_inv
XSB11 RS11 RSB11 VDD VSS row_decoder_inv
XSB12 RS12 RSB12 VDD VSS row_decoder_inv
XSB13 RS13 RSB13 VDD VSS row_decoder_inv
XSB14 RS14 RSB14 VDD VSS row_decoder_inv
XSB15 RS15 RSB15 VDD VSS row_decoder_inv

* read wordlines
XR0  RSB0  CLK RWL0  VDD VSS row_decoder_gate
XR1  RSB1  CLK RWL1  VDD VSS row_decoder_gate
XR2  RSB2  CLK RWL2  VDD VSS row_decoder_gate
XR3  RSB3  CLK RWL3  VDD VSS row_decoder_gate
XR4  RSB4  CLK RWL4  VDD VSS row_decoder_gate
XR5  RSB5  CLK RWL5  VDD VSS row_decoder_gate
XR6  RSB6  CLK RWL6  VDD VSS row_decoder_gate
XR7  RSB7  CLK RWL7  VDD VSS row_decoder_gate
XR8  RSB8  CLK RWL8  VDD VSS row_decoder_gate
XR9  RSB9  CLK RWL9  VDD VSS row_decoder_gate
XR10 RSB10 CLK RWL10 VDD VSS row_decoder_gate
XR11 RSB11 CLK RWL11 VDD VSS row_decoder_gate
XR12 RSB12 CLK RWL12 VDD VSS row_decoder_gate
XR13 RSB13 CLK RWL13 VDD VSS row_decoder_gate
XR14 RSB14 CLK RWL14 VDD VSS row_decoder_gate
XR15 RSB15 CLK RWL15 VDD VSS row_decoder_gate

* write selects to the wwl drivers
XW0  PAB0 PBB0 WWINB SEL0  VDD VSS row_decoder_sel_gate
XW1  PAB1 PBB0 WWINB SEL1  VDD VSS row_decoder_sel_gate
XW2  PAB2 PBB0 WWINB SEL2  VDD VSS row_decoder_sel_gate
XW3  PAB3 PBB0 WWINB SEL3  VDD VSS row_decoder_sel_gate
XW4  PAB0 PBB1 WWINB SEL4  VDD VSS row_decoder_sel_gate
XW5  PAB1 PBB1 WWINB SEL5  VDD VSS row_decoder_sel_gate
XW6  PAB2 PBB1 WWINB SEL6  VDD VSS row_decoder_sel_gate
XW7  PAB3 PBB1 WWINB SEL7  VDD VSS row_decoder_sel_gate
XW8  PAB0 PBB2 WWINB SEL8  VDD VSS row_decoder_sel_gate
XW9  PAB1 PBB2 WWINB SEL9  VDD VSS row_decoder_sel_gate
XW10 PAB2 PBB2 WWINB SEL10 VDD VSS row_decoder_sel_gate
XW11 PAB3 PBB2 WWINB SEL11 VDD VSS row_decoder_sel_gate
XW12 PAB0 PBB3 WWINB SEL12 VDD VSS row_decoder_sel_gate
XW13 PAB1 PBB3 WWINB SEL13 VDD VSS row_decoder_sel_gate
XW14 PAB2 PBB3 WWINB SEL14 VDD VSS row_decoder_sel_gate
XW15 PAB3 PBB3 WWINB SEL15 VDD VSS row_decoder_sel_gate

.ends row_decoder
