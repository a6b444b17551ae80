* ==============================================================================
* standby.sp : idle array leakage from the core supply
* ==============================================================================

.param tramp = 1u

* ------------------------------------------------------------------------------
* Supplies and idle controls
* ------------------------------------------------------------------------------
* The cells settle from ramped supplies into whatever state they find; a DICE
* cell leaks alike in either state. Wordlines, write enable and data are held
* low by a kit buffer on a supply of its own, and the precharge gate sits at 0 V,
* so the read lines are held at VDD as between accesses.

VVDD   vdd   0 PWL(0 0 {tramp} {vdd})
VVDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VVREF  vref  0 PWL(0 0 {tramp} {vdd-0.05})
VVDDB  vddb  0 PWL(0 0 {tramp} {vdd})
VLOW   low   0 0
XLOW   low 0 0 vddb vddb idle sky130_fd_sc_hd__buf_2

.include netlists/replica.spice
.include netlists/column.spice
.include netlists/array.spice

XARR idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle vdd vdd18 0 array

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.tran 50n 5u

.control
save i(vvdd)
run
meas tran i_array avg i(vvdd) from=3u to=5u
let array_ua = -i_array*1e6
echo "array_ua = $&array_ua"
.endc

.end
