* ==============================================================================
* seu_cell.sp : single-node strikes on two lone DICE cells in hold
* ==============================================================================

.param istrike = 75u
.param tmax    = 8n

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* XA holds 1 (X1 and X3 high) and XB holds 0. Each cell's write bitlines
* stand at the other value, so the off access devices leak against the
* stored data, and its read line is precharged with the read wordline down.
* The wells are on VDD18 as in the array. The supplies stand at their full
* value from the first instant and the run starts from the stored data, with
* uic.

VVDD   vdd   0 {vdd}
VVDD18 vdd18 0 {vdd18}

XA lo vdd lo lo vdd vdd 0 vdd18 dice_cell
XB vdd lo lo lo vdd vdd 0 vdd18 dice_cell
VLO lo 0 0

.ic v(xa.x1)={vdd} v(xa.x2)=0 v(xa.x3)={vdd} v(xa.x4)=0
.ic v(xb.x1)=0 v(xb.x2)={vdd} v(xb.x3)=0 v(xb.x4)={vdd}

* ------------------------------------------------------------------------------
* Strikes
* ------------------------------------------------------------------------------
* 70 ps at 75 uA with 10 ps edges, as in the seu bench, into (plus) or out
* of (minus) one storage node, 500 ns apart: X1 plus at 0.5 us, X1 minus at
* 1 us, then X2, X3 and X4 the same way. Both cells take the same strikes on
* their own nodes, so each node is struck with both signs in both states.

.param ton   = 10p
.param tflat = 70p
.param toff  = 80p

ISA1 0 xa.x1 PWL(0 0 0.5u 0 {0.5u+ton} {istrike} {0.5u+tflat} {istrike} {0.5u+toff} 0
+ 1.0u 0 {1.0u+ton} {-istrike} {1.0u+tflat} {-istrike} {1.0u+toff} 0)
ISA2 0 xa.x2 PWL(0 0 1.5u 0 {1.5u+ton} {istrike} {1.5u+tflat} {istrike} {1.5u+toff} 0
+ 2.0u 0 {2.0u+ton} {-istrike} {2.0u+tflat} {-istrike} {2.0u+toff} 0)
ISA3 0 xa.x3 PWL(0 0 2.5u 0 {2.5u+ton} {istrike} {2.5u+tflat} {istrike} {2.5u+toff} 0
+ 3.0u 0 {3.0u+ton} {-istrike} {3.0u+tflat} {-istrike} {3.0u+toff} 0)
ISA4 0 xa.x4 PWL(0 0 3.5u 0 {3.5u+ton} {istrike} {3.5u+tflat} {istrike} {3.5u+toff} 0
+ 4.0u 0 {4.0u+ton} {-istrike} {4.0u+tflat} {-istrike} {4.0u+toff} 0)
ISB1 0 xb.x1 PWL(0 0 0.5u 0 {0.5u+ton} {istrike} {0.5u+tflat} {istrike} {0.5u+toff} 0
+ 1.0u 0 {1.0u+ton} {-istrike} {1.0u+tflat} {-istrike} {1.0u+toff} 0)
ISB2 0 xb.x2 PWL(0 0 1.5u 0 {1.5u+ton} {istrike} {1.5u+tflat} {istrike} {1.5u+toff} 0
+ 2.0u 0 {2.0u+ton} {-istrike} {2.0u+tflat} {-istrike} {2.0u+toff} 0)
ISB3 0 xb.x3 PWL(0 0 2.5u 0 {2.5u+ton} {istrike} {2.5u+tflat} {istrike} {2.5u+toff} 0
+ 3.0u 0 {3.0u+ton} {-istrike} {3.0u+tflat} {-istrike} {3.0u+toff} 0)
ISB4 0 xb.x4 PWL(0 0 3.5u 0 {3.5u+ton} {istrike} {3.5u+tflat} {istrike} {3.5u+toff} 0
+ 4.0u 0 {4.0u+ton} {-istrike} {4.0u+tflat} {-istrike} {4.0u+toff} 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* bench_errors counts nodes of either cell that do not hold their data 5 ns
* before the first strike, and flips is printed only when there is none.
* flips counts, for each strike and cell, the strikes after which any node
* differs 450 ns later from the data the cell was set to hold, so a cell
* that flipped counts again at every strike after it.

.csparam half = {vdd/2}
.csparam tmax = {tmax}

.control
set num_threads=1
save xa.x1 xa.x2 xa.x3 xa.x4 xb.x1 xb.x2 xb.x3 xb.x4
tran 0.1n 4.5u 0 $&tmax uic

compose strike_at values 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0
let bench_errors = 0
let flips = 0
let t_check = 0.495e-6
foreach node 1 2 3 4
  meas tran a_level find v(xa.x$node) at=$&t_check
  meas tran b_level find v(xb.x$node) at=$&t_check
  let a_expect = ($node eq 1) | ($node eq 3)
  let bench_errors = bench_errors + ((a_level gt half) ne a_expect)
  let bench_errors = bench_errors + ((b_level gt half) ne (1 - a_expect))
end
let index = 0
while index < length(strike_at)
  let t_check = strike_at[index]*1e-6 + 450e-9
  let a_changed = 0
  let b_changed = 0
  foreach node 1 2 3 4
    meas tran a_level find v(xa.x$node) at=$&t_check
    meas tran b_level find v(xb.x$node) at=$&t_check
    let a_expect = ($node eq 1) | ($node eq 3)
    let a_changed = a_changed + ((a_level gt half) ne a_expect)
    let b_changed = b_changed + ((b_level gt half) ne (1 - a_expect))
  end
  let flips = flips + (a_changed gt 0) + (b_changed gt 0)
  let index = index + 1
end

echo "bench_errors = $&bench_errors"
if bench_errors eq 0
  echo "flips = $&flips"
end
.endc

.end
