* ==============================================================================
* sense_xor.sp : replica XOR trip point and delay from the trip to SE
* ==============================================================================

.param tmax = 0.5n

* ------------------------------------------------------------------------------
* Replica, shared line and its sixteen column loads
* ------------------------------------------------------------------------------
* Three dummies discharge RRBL, their wordlines and the precharge gate driven
* by phase_control from a read cycle with RSEL = 2. Each column's SE inverter
* sits on SEN inside its sense amplifier, so sixteen of them load the line
* and the first gives SE.

VVDD   vdd   0 {vdd}
VVDD18 vdd18 0 {vdd18}
VREF   ref   0 {vdd-0.05}
VCLK   clk_src 0 PWL(0 {vdd18} 30n {vdd18} 31n 0)
XBC clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2

XPH clk vdd 0 0 vdd pch_n pch readb wwinb wren boost swn open dwl0 dwl1 dwl2 dwl3
+ vdd vdd18 0 phase_control

.include netlists/replica.spice
XREP dwl0 dwl1 dwl2 dwl3 pch_n sen vdd 0 replica
CW_SEN sen 0 62f

XSA0  vdd ref sen se0 o0  ob0  vdd 0 sense_amp
XSA1  vdd ref sen se1 o1  ob1  vdd 0 sense_amp
XSA2  vdd ref sen se2 o2  ob2  vdd 0 sense_amp
XSA3  vdd ref sen se3 o3  ob3  vdd 0 sense_amp
XSA4  vdd ref sen se4 o4  ob4  vdd 0 sense_amp
XSA5  vdd ref sen se5 o5  ob5  vdd 0 sense_amp
XSA6  vdd ref sen se6 o6  ob6  vdd 0 sense_amp
XSA7  vdd ref sen se7 o7  ob7  vdd 0 sense_amp
XSA8  vdd ref sen se8 o8  ob8  vdd 0 sense_amp
XSA9  vdd ref sen se9 o9  ob9  vdd 0 sense_amp
XSA10 vdd ref sen se10 o10 ob10 vdd 0 sense_amp
XSA11 vdd ref sen se11 o11 ob11 vdd 0 sense_amp
XSA12 vdd ref sen se12 o12 ob12 vdd 0 sense_amp
XSA13 vdd ref sen se13 o13 ob13 vdd 0 sense_amp
XSA14 vdd ref sen se14 o14 ob14 vdd 0 sense_amp
XSA15 vdd ref sen se15 o15 ob15 vdd 0 sense_amp

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------
* The first run is at the corner as given. The trip is X1 crossing mid-rail;
* drop_mv is how far RRBL has fallen from VDD there. The RBL swing at SE for
* a held RSEL follows that drop, so a calibration made at one end of the
* temperature and supply range holds at the other only if it stays put.
* The four more runs keep the corner's process and take both ends of the
* temperature range with both ends of the supply range; drift_ratio is the
* smallest drop over the largest.

.csparam tmax = {tmax}
.csparam corner_vdd = {vdd}

.control
set num_threads=1
save xrep.rrbl xrep.xsx.x1 se0
let tstop = 400e-9
compose temps    values 0    0    70   70
compose supplies values 0.54 0.66 0.54 0.66
let drops = vector(4)
let index = 0

let top = corner_vdd
let half = top/2
tran 0.1n $&tstop 0 $&tmax
meas tran t_x1 when v(xrep.xsx.x1)=$&half rise=1
meas tran t_se when v(se0)=$&half rise=1
meas tran rrbl_trip find v(xrep.rrbl) at=$&t_x1
let drop_mv = (top - rrbl_trip)*1000
let trip_to_se_ns = (t_se - t_x1)*1e9
let clk_to_trip_ns = (t_x1 - 30e-9)*1e9
echo "drop_mv = $&drop_mv"
echo "trip_to_se_ns = $&trip_to_se_ns"
echo "clk_to_trip_ns = $&clk_to_trip_ns"

foreach case cold_low cold_high hot_low hot_high
  let celsius = temps[index]
  let top = supplies[index]
  let half = top/2
  let low_ref = top - 0.05
  option temp = $&celsius
  alter vvdd dc = $&top
  alter vref dc = $&low_ref
  tran 0.1n $&tstop 0 $&tmax
  meas tran t_x1 when v(xrep.xsx.x1)=$&half rise=1
  meas tran rrbl_trip find v(xrep.rrbl) at=$&t_x1
  let drops[index] = (top - rrbl_trip)*1000
  let drop = drops[index]
  echo "drop_mv_$case = $&drop"
  let index = index + 1
end
let drift_ratio = minimum(drops)/maximum(drops)
echo "drift_ratio = $&drift_ratio"
.endc

.end
