* ==============================================================================
* wwl_driver.spice : boosted write wordline driver
* ==============================================================================

.subckt wwl_driver SEL WWL VBST VDD VDD18 VSS

* select complement
XMP1 SELB SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 SELB SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate drive at VDD18, low only while selected
XUS SELB SEL GATE VDD VDD18 VSS up_shifter

* output stage
* The PMOS sits on VBST with its n-well there. Its gate at VDD18 lies above
* any boosted level, so an unselected driver stays hard off.
XMPW WWL GATE VBST VBST sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNW WWL GATE VSS  VSS  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wwl_driver
