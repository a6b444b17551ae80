* ==============================================================================
* sense_amp.sp : sense amplifier resolution time and input offset
* ==============================================================================

.param dvin = 0
.param tmax = 0.25n

* ------------------------------------------------------------------------------
* Lines, enable and load
* ------------------------------------------------------------------------------
* RBL and REFL are precharged through the column's own precharge devices
* onto equal line capacitances, to VREF + dvin and VREF, and float once
* PCH_N rises. SEN comes from sense_xor, whose RRBL input is ramped, and
* carries the other fifteen column SE inverters and the replica's kick
* capacitor from PCH_N. PCH, the inverse of PCH_N at VDD18, holds SE down
* through precharge as in the column. The outputs drive the
* up-shifter.

VVDD   vdd   0 {vdd}
VVDD18 vdd18 0 {vdd18}
VVREF  vref  0 {vdd-0.05}
VVIN   vin   0 {vdd-0.05+dvin}
VPCH   pch_src 0 PWL(0 0 20n 0 21n {vdd18})
VRRBL  rrbl  0 PWL(0 {vdd} 40n {vdd} 60n 0)

XBP pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2
XPC pch_n 0 0 vdd18 vdd18 pch sky130_fd_sc_hd__inv_2

XPR pch_n rbl  vin  precharge
XPF pch_n refl vref precharge
XCR rbl  0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCF refl 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
CW_RBL  rbl  0 20f
CW_REFL refl 0 20f

XSX rrbl vdd pch_n sen vdd 0 sense_xor
XL1  vdd vref sen sel1 l1  lb1  vdd 0 sense_amp
XL2  vdd vref sen sel2 l2  lb2  vdd 0 sense_amp
XL3  vdd vref sen sel3 l3  lb3  vdd 0 sense_amp
XL4  vdd vref sen sel4 l4  lb4  vdd 0 sense_amp
XL5  vdd vref sen sel5 l5  lb5  vdd 0 sense_amp
XL6  vdd vref sen sel6 l6  lb6  vdd 0 sense_amp
XL7  vdd vref sen sel7 l7  lb7  vdd 0 sense_amp
XL8  vdd vref sen sel8 l8  lb8  vdd 0 sense_amp
XL9  vdd vref sen sel9 l9  lb9  vdd 0 sense_amp
XL10 vdd vref sen sel10 l10 lb10 vdd 0 sense_amp
XL11 vdd vref sen sel11 l11 lb11 vdd 0 sense_amp
XL12 vdd vref sen sel12 l12 lb12 vdd 0 sense_amp
XL13 vdd vref sen sel13 l13 lb13 vdd 0 sense_amp
XL14 vdd vref sen sel14 l14 lb14 vdd 0 sense_amp
XL15 vdd vref sen sel15 l15 lb15 vdd 0 sense_amp
CW_SEN sen 0 62f
XCK pch_n sen sky130_fd_pr__cap_mim_m3_1 W=1 L=1

XSA rbl refl sen se out outb vdd 0 sense_amp
XSC se pch 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUS out outb q vdd vdd18 0 up_shifter
CQ q 0 10f

* output split, which ends a decision run
BSPLIT split 0 V = v(out) - v(outb)

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------
* xor_trip_to_se_ns runs from the XOR's first node at mid-rail to SE, in the
* last of the two runs. resolution_ns runs from SE to the first output at
* mid-rail, the worse of
* RBL 20 mV under and 20 mV over REFL; wrong counts the two decisions that
* came out the other way or not at all. offset_mv is the RBL step over REFL
* at which the decision turns, by bisection over +-60 mV with the sample's
* mismatch kept across the runs. A bisection run stops once the outputs
* are 80% of VDD apart, which decides it; a run that never gets there is
* judged at its end, as the two resolution runs are. ngspice sometimes
* breaks a run off at its first point after an earlier run met its stop
* condition; such a run is started again.
* nonmonotonic counts the checks that follow the search and fail: at both
* ends of the range and 2 mV either side of the offset, the outputs must
* stand at least 5% of VDD apart, on the side that the input calls for,
* when they have parted by 80% or at 400 ns. Near the offset the latch
* regenerates from a small difference, which takes up to 150 ns from SE at
* slow and over 300 ns in some samples at weak_pmos, hence the longer run
* and the small split asked for. offset_mv is printed only when all four
* hold.

.csparam tmax = {tmax}
.csparam half = {vdd/2}
.csparam apart = {0.8*vdd}
.csparam apart_neg = {-0.8*vdd}
.csparam parted = {0.05*vdd}
.csparam parted_neg = {-0.05*vdd}

.control
set num_threads=1
save se out outb split xsx.x1
let tstop = 200e-9
let tcheck = 400e-9
let resolution = vector(2)
let wrong = 0
let index = 0
let low = -0.06
let high = 0.06
let middle = 0
let count = 0
* declared before the first run, so that they outlive each run's plot
let offset = 0
let nonmonotonic = 0
let checks = vector(4)
let probe_dv = 0
foreach step -0.02 0.02
  alterparam dvin = $step
  reset
  tran 0.05n $&tstop 0 $&tmax
  let t_out = 1
  let t_outb = 1
  meas tran t_se when v(se)=$&half rise=1
  meas tran t_out when v(out)=$&half rise=1
  meas tran t_outb when v(outb)=$&half rise=1
  let last = length(time) - 1
  let read_one = (v(out)[last] gt half) & (v(outb)[last] lt half)
  let read_zero = (v(outb)[last] gt half) & (v(out)[last] lt half)
  let resolution[index] = (min(t_out, t_outb) - t_se)*1e9
  if index eq 0
    let wrong = wrong + (read_one eq 0)
  else
    let wrong = wrong + (read_zero eq 0)
  end
  let index = index + 1
end
let resolution_ns = maximum(resolution)
meas tran t_x1 when v(xsx.x1)=$&half rise=1
let xor_trip_to_se_ns = (t_se - t_x1)*1e9
echo "xor_trip_to_se_ns = $&xor_trip_to_se_ns"
echo "resolution_ns = $&resolution_ns"
echo "wrong = $&wrong"

while count < 9
  let middle = (low + high)/2
  alterparam dvin = $&middle
  reset
  stop when v(split) > $&apart
  stop when v(split) < $&apart_neg
  tran 0.05n $&tstop 0 $&tmax
  if length(time) lt 3
    tran 0.05n $&tstop 0 $&tmax
  end
  delete all
  let last = length(time) - 1
  if v(out)[last] gt v(outb)[last]
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
let offset = (low + high)/2
let checks[0] = -0.06
let checks[1] = offset - 0.002
let checks[2] = offset + 0.002
let checks[3] = 0.06
let index = 0
while index < 4
  let probe_dv = checks[index]
  alterparam dvin = $&probe_dv
  reset
  stop when v(split) > $&apart
  stop when v(split) < $&apart_neg
  tran 0.05n $&tcheck 0 $&tmax
  if length(time) lt 3
    tran 0.05n $&tcheck 0 $&tmax
  end
  delete all
  let last = length(time) - 1
  let out_wins  = v(split)[last] gt parted
  let outb_wins = v(split)[last] lt parted_neg
  if index lt 2
    let nonmonotonic = nonmonotonic + (out_wins eq 0)
  else
    let nonmonotonic = nonmonotonic + (outb_wins eq 0)
  end
  let index = index + 1
end
echo "nonmonotonic = $&nonmonotonic"
if nonmonotonic eq 0
  let offset_mv = offset*1000
  let offset_size_mv = abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_size_mv = $&offset_size_mv"
end
.endc

.end
