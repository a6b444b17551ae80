* ==============================================================================
* xor_trip.sp : sense-enable trip point against temperature and supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
* The replica XOR with RRBLB held at VDD and RRBL swept down from VDD, loaded
* by the sense amplifier tails it drives. The RBL swing at SE for a held RSEL
* scales with the drop of RRBL at the trip, so a calibration made at one
* temperature and supply holds at another only if that drop stays put.

VVDD  vdd  0 {vdd}
VRRBL rrbl 0 {vdd}
VREF  ref  0 {vdd-0.05}

XSX rrbl vdd se vdd 0 sense_xor
XSA0 vdd ref se o0 ob0 vdd 0 sense_amp
XSA1 vdd ref se o1 ob1 vdd 0 sense_amp
XSA2 vdd ref se o2 ob2 vdd 0 sense_amp
XSA3 vdd ref se o3 ob3 vdd 0 sense_amp
CW_SE se 0 22f

* ------------------------------------------------------------------------------
* Sweeps and figures
* ------------------------------------------------------------------------------
* The corner's process is kept; temperature takes both ends of the range and
* the supply both ends of its own. drift_ratio is the smallest drop over the
* largest, the share of the swing that is left when a macro calibrated where
* the drop is largest is read where it is smallest.

.control
compose temps    values 0    0    70   70
compose supplies values 0.54 0.66 0.54 0.66
let drops = vector(4)
let index = 0
foreach case cold_low cold_high hot_low hot_high
  let celsius = temps[index]
  let top = supplies[index]
  let half = top/2
  option temp = $&celsius
  alter vvdd dc = $&top
  dc vrrbl $&top 0 -0.001
  meas dc v_trip when v(se)=$&half rise=1
  let drops[index] = (top - v_trip)*1000
  let drop = drops[index]
  echo "trip_drop_mv_$case = $&drop"
  let index = index + 1
end
let drift_ratio = minimum(drops)/maximum(drops)
echo "drift_ratio = $&drift_ratio"
.endc

.end
