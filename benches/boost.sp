* ==============================================================================
* boost.sp : bootstrap with all wordline drivers and one row of cells
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* Supplies ramp from zero so that every latch settles from a real start.

.param period = 1u
.param tramp  = 1u

VDD   vdd   0 PWL(0 0 {tramp} {vdd})
VDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VCLK  clk_src 0 PULSE(0 {vdd18} {1.5*period} 2n 2n {period/2-2n} {period})
RCLK  clk_src clk 1k

* write, every cycle, alternating data
VCE   ce    0 PWL(0 0 {tramp} {vdd})
VWE   we    0 PWL(0 0 {tramp} {vdd})
VDATA data_src 0 PULSE(0 {vdd18} {2.6*period} 2n 2n {period-2n} {2*period})
RDATA data_src data 1k

* ------------------------------------------------------------------------------
* Control, bootstrap and drivers
* ------------------------------------------------------------------------------

XPH clk ce we 0 0 pch_n pch readb wwinb wren boost swn open dwl0 dwl1 dwl2 dwl3
+ vdd vdd18 0 phase_control
XDEC 0 0 0 0 readb clk wwinb rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 vdd 0 row_decoder
XBST boost swn vbst vdd vdd18 0 boost
CW_VBST vbst 0 50f

* all 16 drivers on VBST, address 0 selected
XWWL0  sel0 wwl0  vbst vdd vdd18 0 wwl_driver
XWWL1  sel1    wwl1  vbst vdd vdd18 0 wwl_driver
XWWL2  sel2    wwl2  vbst vdd vdd18 0 wwl_driver
XWWL3  sel3    wwl3  vbst vdd vdd18 0 wwl_driver
XWWL4  sel4    wwl4  vbst vdd vdd18 0 wwl_driver
XWWL5  sel5    wwl5  vbst vdd vdd18 0 wwl_driver
XWWL6  sel6    wwl6  vbst vdd vdd18 0 wwl_driver
XWWL7  sel7    wwl7  vbst vdd vdd18 0 wwl_driver
XWWL8  sel8    wwl8  vbst vdd vdd18 0 wwl_driver
XWWL9  sel9    wwl9  vbst vdd vdd18 0 wwl_driver
XWWL10 sel10    wwl10 vbst vdd vdd18 0 wwl_driver
XWWL11 sel11    wwl11 vbst vdd vdd18 0 wwl_driver
XWWL12 sel12    wwl12 vbst vdd vdd18 0 wwl_driver
XWWL13 sel13    wwl13 vbst vdd vdd18 0 wwl_driver
XWWL14 sel14    wwl14 vbst vdd vdd18 0 wwl_driver
XWWL15 sel15    wwl15 vbst vdd vdd18 0 wwl_driver
CW_WWL0 wwl0 0 62f

* ------------------------------------------------------------------------------
* One row of cells
* ------------------------------------------------------------------------------
* The latched data reaches the write drivers through a core input inverter.

XDIN data datab vdd 0 phase_control_inv
XDIN2 datab datal vdd 0 phase_control_inv
XWD0  datal wren wbl0  wblb0  vdd 0 write_driver
XWD1  datal wren wbl1  wblb1  vdd 0 write_driver
XWD2  datal wren wbl2  wblb2  vdd 0 write_driver
XWD3  datal wren wbl3  wblb3  vdd 0 write_driver
XWD4  datal wren wbl4  wblb4  vdd 0 write_driver
XWD5  datal wren wbl5  wblb5  vdd 0 write_driver
XWD6  datal wren wbl6  wblb6  vdd 0 write_driver
XWD7  datal wren wbl7  wblb7  vdd 0 write_driver
XWD8  datal wren wbl8  wblb8  vdd 0 write_driver
XWD9  datal wren wbl9  wblb9  vdd 0 write_driver
XWD10 datal wren wbl10 wblb10 vdd 0 write_driver
XWD11 datal wren wbl11 wblb11 vdd 0 write_driver
XWD12 datal wren wbl12 wblb12 vdd 0 write_driver
XWD13 datal wren wbl13 wblb13 vdd 0 write_driver
XWD14 datal wren wbl14 wblb14 vdd 0 write_driver
XWD15 datal wren wbl15 wblb15 vdd 0 write_driver
XC0  wbl0  wblb0  wwl0 0 rbl0  vdd 0 vdd18 dice_cell
XC1  wbl1  wblb1  wwl0 0 rbl1  vdd 0 vdd18 dice_cell
XC2  wbl2  wblb2  wwl0 0 rbl2  vdd 0 vdd18 dice_cell
XC3  wbl3  wblb3  wwl0 0 rbl3  vdd 0 vdd18 dice_cell
XC4  wbl4  wblb4  wwl0 0 rbl4  vdd 0 vdd18 dice_cell
XC5  wbl5  wblb5  wwl0 0 rbl5  vdd 0 vdd18 dice_cell
XC6  wbl6  wblb6  wwl0 0 rbl6  vdd 0 vdd18 dice_cell
XC7  wbl7  wblb7  wwl0 0 rbl7  vdd 0 vdd18 dice_cell
XC8  wbl8  wblb8  wwl0 0 rbl8  vdd 0 vdd18 dice_cell
XC9  wbl9  wblb9  wwl0 0 rbl9  vdd 0 vdd18 dice_cell
XC10 wbl10 wblb10 wwl0 0 rbl10 vdd 0 vdd18 dice_cell
XC11 wbl11 wblb11 wwl0 0 rbl11 vdd 0 vdd18 dice_cell
XC12 wbl12 wblb12 wwl0 0 rbl12 vdd 0 vdd18 dice_cell
XC13 wbl13 wblb13 wwl0 0 rbl13 vdd 0 vdd18 dice_cell
XC14 wbl14 wblb14 wwl0 0 rbl14 vdd 0 vdd18 dice_cell
XC15 wbl15 wblb15 wwl0 0 rbl15 vdd 0 vdd18 dice_cell

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------
* Cycle 2 (access phase from 3 us) writes 1 over the 0 of cycle 1; cycle 3
* writes 0 back. VBST is read at its peak, just before the bottom plate
* falls, and when the last of cell 15's four nodes crosses VDD/2.

.tran 0.1n 5.5u 0 0.5n

.control
set num_threads=1
save v(vdd) v(clk) v(vbst) v(boost) v(wwl0) v(xc15.x1) v(xc15.x2) v(xc15.x3) v(xc15.x4)
run
let half = v(vdd)[length(v(vdd))-1]/2
let vnom = 2*half
meas tran vbst_peak max v(vbst) from=3u to=3.5u
meas tran t_plate_down when v(boost)=$&half fall=1 from=3u
let t_end = t_plate_down - 2n
meas tran vbst_end find v(vbst) at=$&t_end
meas tran t_x1 when v(xc15.x1)=$&half rise=1 from=3u
meas tran t_x2 when v(xc15.x2)=$&half fall=1 from=3u
meas tran t_x3 when v(xc15.x3)=$&half rise=1 from=3u
meas tran t_x4 when v(xc15.x4)=$&half fall=1 from=3u
let t_last = max(max(t_x1, t_x2), max(t_x3, t_x4))
meas tran vbst_flip find v(vbst) at=$&t_last
let droop_pct = 100*(vbst_peak - vbst_end)/vnom
let boost_ratio = vbst_peak/vnom
let write_ns = (t_last - 3u)*1e9
echo "vbst_peak_v = $&vbst_peak"
echo "vbst_flip_v = $&vbst_flip"
echo "boost_ratio = $&boost_ratio"
echo "droop_pct = $&droop_pct"
echo "write_ns = $&write_ns"
.endc

.end
