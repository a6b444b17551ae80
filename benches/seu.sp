* ==============================================================================
* seu.sp : single-node strikes on a cell in hold and across the sense window
* ==============================================================================

.param period  = 1u
.param tramp   = 1u
.param istrike = 75u
.param tmax    = 8n
.param o1 = 10n
.param o2 = 20n
.param o3 = 30n
.param o4 = 40n

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* Each cycle is launched 20 ns after a rising edge and has its access phase
* from the next falling edge, at whole microseconds. Word 0 of the critical
* column is written 0 (edge 2), held through an idle cycle (3) and read (4);
* written 1 (5), held (6) and read (7 to 22); written 0 (23) and read (24 to
* 39). The reads at 4, 7, 22, 24 and 39 are not struck. Pins come through
* kit buffers.

VVDD   vdd   0 PWL(0 0 {tramp} {vdd})
VVDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VVREF  vref  0 PWL(0 0 {tramp} {vdd-0.05})

VCLK clk_src 0 PULSE(0 {vdd18} {period/2} 1n 1n {period/2-1n} {period})
VCE  ce_src  0 PWL(0 0 1.52u 0 {1.52u+2n} {vdd18} 2.52u {vdd18} {2.52u+2n} 0
+ 3.52u 0 {3.52u+2n} {vdd18} 5.52u {vdd18} {5.52u+2n} 0 6.52u 0 {6.52u+2n} {vdd18})
VWE  we_src  0 PWL(0 0 1.52u 0 {1.52u+2n} {vdd18} 2.52u {vdd18} {2.52u+2n} 0
+ 4.52u 0 {4.52u+2n} {vdd18} 5.52u {vdd18} {5.52u+2n} 0
+ 22.52u 0 {22.52u+2n} {vdd18} 23.52u {vdd18} {23.52u+2n} 0)
VD   d_src   0 PWL(0 0 4.52u 0 {4.52u+2n} {vdd18} 22.52u {vdd18} {22.52u+2n} 0)
VLOW low     0 0

XBCLK clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
XBCE  ce_src  0 0 vdd18 vdd18 ce  sky130_fd_sc_hd__buf_2
XBWE  we_src  0 0 vdd18 vdd18 we  sky130_fd_sc_hd__buf_2
XBD   d_src   0 0 vdd18 vdd18 d15 sky130_fd_sc_hd__buf_2
XBLOW low     0 0 vdd18 vdd18 lo  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro, critical column
* ------------------------------------------------------------------------------
* RSEL = 2 (k = 3).

.include netlists/replica.spice
.include netlists/column.spice
.include netlists/array_critical.spice
.include netlists/indigo_latch_critical.spice

XDUT clk ce we lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo d15
+ lo vdd18
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vref vdd vdd18 0 indigo_latch_critical
CQ15 q15 0 10f

* ------------------------------------------------------------------------------
* Strikes
* ------------------------------------------------------------------------------
* 70 ps at 75 uA, 10 ps edges, into (plus) or out of (minus) one storage node
* of word 0. In hold every node takes both signs with the cell at 0 and at 1.
* In reads X1, which drives the read stack, is struck with both signs at
* four times after the falling edge: o1 at the RWL rise, o2 halfway to SE,
* o3 just before SE and o4 halfway through the sense amplifier's
* resolution. X2 to X4 take both signs at o2. The offsets are measured in a
* first, unstruck run of the corner.

.param ton   = 10p
.param tflat = 70p
.param toff  = 80p

ISX1 0 xdut.xarr.xcol15.xc0.x1 PWL(0 0
+ 2.60u 0 {2.60u+ton} {istrike} {2.60u+tflat} {istrike} {2.60u+toff} 0
+ 2.70u 0 {2.70u+ton} {-istrike} {2.70u+tflat} {-istrike} {2.70u+toff} 0
+ 5.60u 0 {5.60u+ton} {istrike} {5.60u+tflat} {istrike} {5.60u+toff} 0
+ 5.70u 0 {5.70u+ton} {-istrike} {5.70u+tflat} {-istrike} {5.70u+toff} 0
+ {8u+o1} 0 {8u+o1+ton} {istrike} {8u+o1+tflat} {istrike} {8u+o1+toff} 0
+ {9u+o2} 0 {9u+o2+ton} {istrike} {9u+o2+tflat} {istrike} {9u+o2+toff} 0
+ {10u+o3} 0 {10u+o3+ton} {istrike} {10u+o3+tflat} {istrike} {10u+o3+toff} 0
+ {11u+o4} 0 {11u+o4+ton} {istrike} {11u+o4+tflat} {istrike} {11u+o4+toff} 0
+ {12u+o1} 0 {12u+o1+ton} {-istrike} {12u+o1+tflat} {-istrike} {12u+o1+toff} 0
+ {13u+o2} 0 {13u+o2+ton} {-istrike} {13u+o2+tflat} {-istrike} {13u+o2+toff} 0
+ {14u+o3} 0 {14u+o3+ton} {-istrike} {14u+o3+tflat} {-istrike} {14u+o3+toff} 0
+ {15u+o4} 0 {15u+o4+ton} {-istrike} {15u+o4+tflat} {-istrike} {15u+o4+toff} 0
+ {25u+o1} 0 {25u+o1+ton} {istrike} {25u+o1+tflat} {istrike} {25u+o1+toff} 0
+ {26u+o2} 0 {26u+o2+ton} {istrike} {26u+o2+tflat} {istrike} {26u+o2+toff} 0
+ {27u+o3} 0 {27u+o3+ton} {istrike} {27u+o3+tflat} {istrike} {27u+o3+toff} 0
+ {28u+o4} 0 {28u+o4+ton} {istrike} {28u+o4+tflat} {istrike} {28u+o4+toff} 0
+ {29u+o1} 0 {29u+o1+ton} {-istrike} {29u+o1+tflat} {-istrike} {29u+o1+toff} 0
+ {30u+o2} 0 {30u+o2+ton} {-istrike} {30u+o2+tflat} {-istrike} {30u+o2+toff} 0
+ {31u+o3} 0 {31u+o3+ton} {-istrike} {31u+o3+tflat} {-istrike} {31u+o3+toff} 0
+ {32u+o4} 0 {32u+o4+ton} {-istrike} {32u+o4+tflat} {-istrike} {32u+o4+toff} 0
+ )
ISX2 0 xdut.xarr.xcol15.xc0.x2 PWL(0 0
+ 2.80u 0 {2.80u+ton} {istrike} {2.80u+tflat} {istrike} {2.80u+toff} 0
+ 2.90u 0 {2.90u+ton} {-istrike} {2.90u+tflat} {-istrike} {2.90u+toff} 0
+ 5.80u 0 {5.80u+ton} {istrike} {5.80u+tflat} {istrike} {5.80u+toff} 0
+ 5.90u 0 {5.90u+ton} {-istrike} {5.90u+tflat} {-istrike} {5.90u+toff} 0
+ {16u+o2} 0 {16u+o2+ton} {istrike} {16u+o2+tflat} {istrike} {16u+o2+toff} 0
+ {19u+o2} 0 {19u+o2+ton} {-istrike} {19u+o2+tflat} {-istrike} {19u+o2+toff} 0
+ {33u+o2} 0 {33u+o2+ton} {istrike} {33u+o2+tflat} {istrike} {33u+o2+toff} 0
+ {36u+o2} 0 {36u+o2+ton} {-istrike} {36u+o2+tflat} {-istrike} {36u+o2+toff} 0
+ )
ISX3 0 xdut.xarr.xcol15.xc0.x3 PWL(0 0
+ 3.00u 0 {3.00u+ton} {istrike} {3.00u+tflat} {istrike} {3.00u+toff} 0
+ 3.10u 0 {3.10u+ton} {-istrike} {3.10u+tflat} {-istrike} {3.10u+toff} 0
+ 6.00u 0 {6.00u+ton} {istrike} {6.00u+tflat} {istrike} {6.00u+toff} 0
+ 6.10u 0 {6.10u+ton} {-istrike} {6.10u+tflat} {-istrike} {6.10u+toff} 0
+ {17u+o2} 0 {17u+o2+ton} {istrike} {17u+o2+tflat} {istrike} {17u+o2+toff} 0
+ {20u+o2} 0 {20u+o2+ton} {-istrike} {20u+o2+tflat} {-istrike} {20u+o2+toff} 0
+ {34u+o2} 0 {34u+o2+ton} {istrike} {34u+o2+tflat} {istrike} {34u+o2+toff} 0
+ {37u+o2} 0 {37u+o2+ton} {-istrike} {37u+o2+tflat} {-istrike} {37u+o2+toff} 0
+ )
ISX4 0 xdut.xarr.xcol15.xc0.x4 PWL(0 0
+ 3.20u 0 {3.20u+ton} {istrike} {3.20u+tflat} {istrike} {3.20u+toff} 0
+ 3.30u 0 {3.30u+ton} {-istrike} {3.30u+tflat} {-istrike} {3.30u+toff} 0
+ 6.20u 0 {6.20u+ton} {istrike} {6.20u+tflat} {istrike} {6.20u+toff} 0
+ 6.30u 0 {6.30u+ton} {-istrike} {6.30u+tflat} {-istrike} {6.30u+toff} 0
+ {18u+o2} 0 {18u+o2+ton} {istrike} {18u+o2+tflat} {istrike} {18u+o2+toff} 0
+ {21u+o2} 0 {21u+o2+ton} {-istrike} {21u+o2+tflat} {-istrike} {21u+o2+toff} 0
+ {35u+o2} 0 {35u+o2+ton} {istrike} {35u+o2+tflat} {istrike} {35u+o2+toff} 0
+ {38u+o2} 0 {38u+o2+ton} {-istrike} {38u+o2+tflat} {-istrike} {38u+o2+toff} 0
+ )

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------
* The first run goes to the unstruck read at 7 us and times its RWL, SE and
* sense amplifier output. Before every strike of the second run the four
* nodes must hold the value written, and every unstruck read must return
* it; each miss is a bench_error, and flips is printed only when there is
* none. flips counts strikes after which any node differs 150 ns later from
* its state before. read_errors counts struck reads whose Q differs from
* the value written.

.csparam half   = {vdd/2}
.csparam half18 = {vdd18/2}
.csparam tmax   = {tmax}

.control
set num_threads=1
save xdut.xarr.xcol15.xc0.x1 xdut.xarr.xcol15.xc0.x2 xdut.xarr.xcol15.xc0.x3
save xdut.xarr.xcol15.xc0.x4 q15 xdut.rwl0 xdut.xarr.xcol15.se xdut.xarr.xcol15.sao

compose strike_base values 2.60 2.70 2.80 2.90 3.00 3.10 3.20 3.30 5.60 5.70
+ 5.80 5.90 6.00 6.10 6.20 6.30 8 9 10 11 12 13 14 15 16 17 18 19 20 21 25 26
+ 27 28 29 30 31 32 33 34 35 36 37 38
compose strike_offset values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 3 4 1 2 3 4 2
+ 2 2 2 2 2 1 2 3 4 1 2 3 4 2 2 2 2 2 2
compose strike_held values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+ 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose read_edge values 4 7 22 24 39 8 9 10 11 12 13 14 15 16 17 18 19 20 21
+ 25 26 27 28 29 30 31 32 33 34 35 36 37 38
compose read_value values 0 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let unstruck_reads = 5
let offsets = vector(5)
let index = 0
let flips = 0
let bench_errors = 0
let read_errors = 0
let changed = 0
let level = 0
let t_check = 0
let code = 0
let expect = 0

* timing run
alterparam istrike = 0
reset
tran 0.1n 7.5u 0 $&tmax uic
meas tran t_rwl when v(xdut.rwl0)=$&half rise=1 from=7u
meas tran t_se when v(xdut.xarr.xcol15.se)=$&half rise=1 from=7u
meas tran t_out when v(xdut.xarr.xcol15.sao)=$&half rise=1 from=7u
let offsets[1] = t_rwl - 7e-6
let offsets[2] = (t_rwl + t_se)/2 - 7e-6
let offsets[3] = t_se - 0.15*(t_se - t_rwl) - 7e-6
let offsets[4] = (t_se + t_out)/2 - 7e-6
let o1 = offsets[1]
let o2 = offsets[2]
let o3 = offsets[3]
let o4 = offsets[4]
let rwl_ns = o1*1e9
let se_ns = (t_se - 7e-6)*1e9
echo "rwl_ns = $&rwl_ns"
echo "se_ns = $&se_ns"

* struck run
alterparam istrike = 75u
alterparam o1 = $&o1
alterparam o2 = $&o2
alterparam o3 = $&o3
alterparam o4 = $&o4
reset
tran 0.1n 39.6u 0 $&tmax uic

while index < length(strike_base)
  let code = strike_offset[index]
  let t_check = strike_base[index]*1e-6 - 5n
  let t_check = t_check + (code eq 1)*offsets[1] + (code eq 2)*offsets[2]
  let t_check = t_check + (code eq 3)*offsets[3] + (code eq 4)*offsets[4]
  let changed = 0
  foreach node 1 2 3 4
    meas tran x_before find v(xdut.xarr.xcol15.xc0.x$node) at=$&t_check
    let level = (x_before gt half)
    let expect = strike_held[index]
    if ($node eq 2) | ($node eq 4)
      let expect = 1 - strike_held[index]
    end
    let bench_errors = bench_errors + (level ne expect)
    let t_check = t_check + 155n
    meas tran x_after find v(xdut.xarr.xcol15.xc0.x$node) at=$&t_check
    let changed = changed + ((x_after gt half) ne level)
    let t_check = t_check - 155n
  end
  let flips = flips + (changed gt 0)
  let index = index + 1
end

let index = 0
while index < length(read_edge)
  let t_check = (read_edge[index] + 0.49)*1e-6
  meas tran q_read find v(q15) at=$&t_check
  let wrong_read = ((q_read gt half18) ne read_value[index])
  if index lt unstruck_reads
    let bench_errors = bench_errors + wrong_read
  else
    let read_errors = read_errors + wrong_read
  end
  let index = index + 1
end

echo "bench_errors = $&bench_errors"
echo "read_errors = $&read_errors"
if bench_errors eq 0
  echo "flips = $&flips"
end
.endc

.end
