* ==============================================================================
* phase_control.spice : clock phases, access enables and latch timing
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Logic is NOR-based throughout. At weak_nmos an off LVT PMOS leaks half
* the on current of an LVT NMOS, so stacked NMOS (NAND) pull-downs lose;
* parallel NMOS against stacked PMOS keep every low level clean.

.subckt phase_control_inv A Y VDD VSS
XMP   Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMN   Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
.ends phase_control_inv

* enable drivers, about 20 gate loads each
.subckt phase_control_drv A Y VDD VSS
XMP   Y     A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMN   Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58 
.ends phase_control_drv

.subckt phase_control_nor2 A B Y VDD VSS
XMPA  P1    A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMPB  Y     B     P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNA  Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNB  Y     B     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
.ends phase_control_nor2

.subckt phase_control_nor3 A B C Y VDD VSS
XMPA  P1    A     VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMPB  P2    B     P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMPC  Y     C     P2    VDD   sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  
XMNA  Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNB  Y     B     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMNC  Y     C     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
.ends phase_control_nor3

* 1.8 V NOR for the precharge gate, which must swing to VDD18
.subckt phase_control_nor2_hv A B Y VDD18 VSS
XMPA  P1    A     VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMPB  Y     B     P1    VDD18 sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNA  Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNB  Y     B     VSS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
.ends phase_control_nor2_hv

* 1.8 V inverter for the SE clamp gate, 16 clamps and their wire
.subckt phase_control_inv_hv A Y VDD18 VSS
XMP   Y     A     VDD18 VDD18 sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMN   Y     A     VSS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
.ends phase_control_inv_hv

* wordline driver, a copy of the data row driver
* It must match row_decoder_gate device for device, so that a dummy
* wordline rises with a data wordline.
.subckt phase_control_wl_gate SB CLK WL VDD VSS
XMPS  P1    SB    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58 
XMPC  WL    CLK   P1    VDD   sky130_fd_pr__pfet_01v8_lvt W=4    L=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58 
XMNS  WL    SB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=2    L=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNC  WL    CLK   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt W=1    L=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58 
.ends phase_control_wl_gate

* write select gate, a copy of the write row gate
.subckt phase_control_sel_gate SAB SBB ENB WL VDD VSS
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
.ends phase_control_sel_gate

* ------------------------------------------------------------------------------
* Phase control
* ------------------------------------------------------------------------------
* CLK arrives at 1.8 V and drives core gates directly; the PMOS sees a gate
* above its source and stays off.

.subckt phase_control CLK CE WE RSEL0 RSEL1
+ PCH_N PCH READB WWINB WREN BOOST SWN OPEN DWL0 DWL1 DWL2 DWL3
+ VDD VDD18 VSS

* latched controls
XCK1 CLK   ACC   VDD VSS phase_control_inv
XCE1 CE    CEB   VDD VSS phase_control_inv
XWE1 WE    WEB   VDD VSS phase_control_inv

* write window, active low to the write row gates
XWW1 CLK   CEB   WEB   WWIN  VDD VSS phase_control_nor3
XWW2 WWIN  WWINB VDD VSS phase_control_drv

* write driver enable, held until the latches reopen
XWR1 CEB   WEB   WRENI VDD VSS phase_control_nor2
XWR2 WRENI WRENN VDD VSS phase_control_inv
XWR3 WRENN WREN  VDD VSS phase_control_drv

* precharge gate at VDD18
* The read flag is shifted up while the latches are open, so the falling
* clock edge reaches PCH_N through one 1.8 V gate, ahead of the wordlines.
XPC1 CEB   WE    READ  VDD VSS phase_control_nor2
XPC2 READ  READB VDD VSS phase_control_inv
XPC3 READB READ  NREAD18 VDD VDD18 VSS up_shifter
XPC4 CLK   NREAD18 PCH_N VDD18 VSS phase_control_nor2_hv

* SE clamp gate at VDD18, high through precharge and idle cycles
XPC5 PCH_N PCH VDD18 VSS phase_control_inv_hv

* boost switch
* SELD copies the path of a selected write select, so the switch opens just
* after the wordline driver has pulled WWL to VDD, and closes only after both
* the window and the bottom plate have fallen. The plate thus never lifts
* VBST before WWL is charged, which would overshoot and then share charge.
XSD1 VSS   VSS   WWINB SELD VDD VSS phase_control_sel_gate
XSW1 SELD  BOOST SWINB VDD VSS phase_control_nor2
XSW2 SWINB SWIN  VDD VSS phase_control_inv
XSW3 SWIN  SWINB SWN   VDD VDD18 VSS up_shifter

* bottom plate, after the switch is open, down at the rising clock
XBS1 SWN   SWNB  VDD VSS phase_control_inv
XBS2 CLK   SWNB  BOOST VDD VSS phase_control_nor2

* latch opening
* SWN is a copy of the wordline driver gate path, so the latches reopen
* four gates after the write wordlines are released and WBL stays put.
XOP1 SWNB  SWNC  VDD VSS phase_control_inv
XOP2 ACC   SWNC  OPENI VDD VSS phase_control_nor2
XOP3 OPENI OPENB VDD VSS phase_control_inv
XOP4 OPENB OPEN  VDD VSS phase_control_drv

* dummy wordlines, RSEL + 1 of them rise with a read
* The selects settle in the precharge phase, so CLK alone times the rise.
XDS1 RSEL0 RSEL1 NONE  VDD VSS phase_control_nor2
XDS2 RSEL0 RSEL0B VDD VSS phase_control_inv
XDS3 RSEL1 RSEL1B VDD VSS phase_control_inv
XDA1 READB NONE   DS1 VDD VSS phase_control_nor2
XDA2 READB RSEL1B DS2 VDD VSS phase_control_nor2
XDA3 READB RSEL0B RSEL1B DS3 VDD VSS phase_control_nor3
XDB1 DS1 DSB1 VDD VSS phase_control_inv
XDB2 DS2 DSB2 VDD VSS phase_control_inv
XDB3 DS3 DSB3 VDD VSS phase_control_inv
XDW0 READB CLK DWL0 VDD VSS phase_control_wl_gate
XDW1 DSB1  CLK DWL1 VDD VSS phase_control_wl_gate
XDW2 DSB2  CLK DWL2 VDD VSS phase_control_wl_gate
XDW3 DSB3  CLK DWL3 VDD VSS phase_control_wl_gate

.ends phase_control
