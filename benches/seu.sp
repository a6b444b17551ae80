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
* Device bypass: a device whose terminals moved less than the tolerances
* since the last iteration keeps its last evaluation; a struck node moves
* far more than that (Integration step of the benches, section 3).
.option bypass=1

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* Each cycle is launched 20 ns after a rising edge and has its access phase
* from the next falling edge, at whole microseconds. Word 0 of the critical
* column is written 0 (edge 2), held through four idle cycles (3 to 6) and
* read (7); written 1 (8), held (9 to 12) and read (13 to 28); written 0
* (29) and read (30 to 45). The reads at 7, 13, 28, 30 and 45 are not
* struck. Pins come through kit buffers.

VVDD   vdd   0 PWL(0 0 {tramp} {vdd})
VVDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VVREF  vref  0 PWL(0 0 {tramp} {vdd-0.05})

VCLK clk_src 0 PULSE(0 {vdd18} {period/2} 1n 1n {period/2-1n} {period})
VCE  ce_src  0 PWL(0 0 1.52u 0 {1.52u+2n} {vdd18} 2.52u {vdd18} {2.52u+2n} 0
+ 6.52u 0 {6.52u+2n} {vdd18} 8.52u {vdd18} {8.52u+2n} 0 12.52u 0 {12.52u+2n} {vdd18})
VWE  we_src  0 PWL(0 0 1.52u 0 {1.52u+2n} {vdd18} 2.52u {vdd18} {2.52u+2n} 0
+ 7.52u 0 {7.52u+2n} {vdd18} 8.52u {vdd18} {8.52u+2n} 0
+ 28.52u 0 {28.52u+2n} {vdd18} 29.52u {vdd18} {29.52u+2n} 0)
VD   d_src   0 PWL(0 0 7.52u 0 {7.52u+2n} {vdd18} 28.52u {vdd18} {28.52u+2n} 0)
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
+ 3.10u 0 {3.10u+ton} {-istrike} {3.10u+tflat} {-istrike} {3.10u+toff} 0
+ 8.60u 0 {8.60u+ton} {istrike} {8.60u+tflat} {istrike} {8.60u+toff} 0
+ 9.10u 0 {9.10u+ton} {-istrike} {9.10u+tflat} {-istrike} {9.10u+toff} 0
+ {14u+o1} 0 {14u+o1+ton} {istrike} {14u+o1+tflat} {istrike} {14u+o1+toff} 0
+ {15u+o2} 0 {15u+o2+ton} {istrike} {15u+o2+tflat} {istrike} {15u+o2+toff} 0
+ {16u+o3} 0 {16u+o3+ton} {istrike} {16u+o3+tflat} {istrike} {16u+o3+toff} 0
+ {17u+o4} 0 {17u+o4+ton} {istrike} {17u+o4+tflat} {istrike} {17u+o4+toff} 0
+ {18u+o1} 0 {18u+o1+ton} {-istrike} {18u+o1+tflat} {-istrike} {18u+o1+toff} 0
+ {19u+o2} 0 {19u+o2+ton} {-istrike} {19u+o2+tflat} {-istrike} {19u+o2+toff} 0
+ {20u+o3} 0 {20u+o3+ton} {-istrike} {20u+o3+tflat} {-istrike} {20u+o3+toff} 0
+ {21u+o4} 0 {21u+o4+ton} {-istrike} {21u+o4+tflat} {-istrike} {21u+o4+toff} 0
+ {31u+o1} 0 {31u+o1+ton} {istrike} {31u+o1+tflat} {istrike} {31u+o1+toff} 0
+ {32u+o2} 0 {32u+o2+ton} {istrike} {32u+o2+tflat} {istrike} {32u+o2+toff} 0
+ {33u+o3} 0 {33u+o3+ton} {istrike} {33u+o3+tflat} {istrike} {33u+o3+toff} 0
+ {34u+o4} 0 {34u+o4+ton} {istrike} {34u+o4+tflat} {istrike} {34u+o4+toff} 0
+ {35u+o1} 0 {35u+o1+ton} {-istrike} {35u+o1+tflat} {-istrike} {35u+o1+toff} 0
+ {36u+o2} 0 {36u+o2+ton} {-istrike} {36u+o2+tflat} {-istrike} {36u+o2+toff} 0
+ {37u+o3} 0 {37u+o3+ton} {-istrike} {37u+o3+tflat} {-istrike} {37u+o3+toff} 0
+ {38u+o4} 0 {38u+o4+ton} {-istrike} {38u+o4+tflat} {-istrike} {38u+o4+toff} 0
+ )
ISX2 0 xdut.xarr.xcol15.xc0.x2 PWL(0 0
+ 3.60u 0 {3.60u+ton} {istrike} {3.60u+tflat} {istrike} {3.60u+toff} 0
+ 4.10u 0 {4.10u+ton} {-istrike} {4.10u+tflat} {-istrike} {4.10u+toff} 0
+ 9.60u 0 {9.60u+ton} {istrike} {9.60u+tflat} {istrike} {9.60u+toff} 0
+ 10.10u 0 {10.10u+ton} {-istrike} {10.10u+tflat} {-istrike} {10.10u+toff} 0
+ {22u+o2} 0 {22u+o2+ton} {istrike} {22u+o2+tflat} {istrike} {22u+o2+toff} 0
+ {25u+o2} 0 {25u+o2+ton} {-istrike} {25u+o2+tflat} {-istrike} {25u+o2+toff} 0
+ {39u+o2} 0 {39u+o2+ton} {istrike} {39u+o2+tflat} {istrike} {39u+o2+toff} 0
+ {42u+o2} 0 {42u+o2+ton} {-istrike} {42u+o2+tflat} {-istrike} {42u+o2+toff} 0
+ )
ISX3 0 xdut.xarr.xcol15.xc0.x3 PWL(0 0
+ 4.60u 0 {4.60u+ton} {istrike} {4.60u+tflat} {istrike} {4.60u+toff} 0
+ 5.10u 0 {5.10u+ton} {-istrike} {5.10u+tflat} {-istrike} {5.10u+toff} 0
+ 10.60u 0 {10.60u+ton} {istrike} {10.60u+tflat} {istrike} {10.60u+toff} 0
+ 11.10u 0 {11.10u+ton} {-istrike} {11.10u+tflat} {-istrike} {11.10u+toff} 0
+ {23u+o2} 0 {23u+o2+ton} {istrike} {23u+o2+tflat} {istrike} {23u+o2+toff} 0
+ {26u+o2} 0 {26u+o2+ton} {-istrike} {26u+o2+tflat} {-istrike} {26u+o2+toff} 0
+ {40u+o2} 0 {40u+o2+ton} {istrike} {40u+o2+tflat} {istrike} {40u+o2+toff} 0
+ {43u+o2} 0 {43u+o2+ton} {-istrike} {43u+o2+tflat} {-istrike} {43u+o2+toff} 0
+ )
ISX4 0 xdut.xarr.xcol15.xc0.x4 PWL(0 0
+ 5.60u 0 {5.60u+ton} {istrike} {5.60u+tflat} {istrike} {5.60u+toff} 0
+ 6.10u 0 {6.10u+ton} {-istrike} {6.10u+tflat} {-istrike} {6.10u+toff} 0
+ 11.60u 0 {11.60u+ton} {istrike} {11.60u+tflat} {istrike} {11.60u+toff} 0
+ 12.10u 0 {12.10u+ton} {-istrike} {12.10u+tflat} {-istrike} {12.10u+toff} 0
+ {24u+o2} 0 {24u+o2+ton} {istrike} {24u+o2+tflat} {istrike} {24u+o2+toff} 0
+ {27u+o2} 0 {27u+o2+ton} {-istrike} {27u+o2+tflat} {-istrike} {27u+o2+toff} 0
+ {41u+o2} 0 {41u+o2+ton} {istrike} {41u+o2+tflat} {istrike} {41u+o2+toff} 0
+ {44u+o2} 0 {44u+o2+ton} {-istrike} {44u+o2+tflat} {-istrike} {44u+o2+toff} 0
+ )

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------
* The first run goes to the unstruck read at 13 us and times its RWL, SE and
* sense amplifier output. Before every strike of the second run the four
* nodes must hold the value written, and every unstruck read must return
* it; each miss is a bench_error, and flips is printed only when there is
* none. flips counts strikes after which any node differs 450 ns later from
* its state before. Hold strikes are 500 ns apart, because with the cell
* wells on VDD18 a struck high node recovers through a PMOS of a few tens
* of nanoamperes at weak_pmos, in a few hundred nanoseconds. read_errors counts struck reads whose Q differs from
* the value written.

.csparam half   = {vdd/2}
.csparam half18 = {vdd18/2}
.csparam tmax   = {tmax}

.control
set num_threads=1
save xdut.xarr.xcol15.xc0.x1 xdut.xarr.xcol15.xc0.x2 xdut.xarr.xcol15.xc0.x3
save xdut.xarr.xcol15.xc0.x4 q15 xdut.rwl0 xdut.xarr.xcol15.se xdut.xarr.xcol15.sao

compose strike_base values 2.60 3.10 3.60 4.10 4.60 5.10 5.60 6.10 8.60 9.10
+ 9.60 10.10 10.60 11.10 11.60 12.10 14 15 16 17 18 19 20 21 22 23 24 25 26 27
+ 31 32 33 34 35 36 37 38 39 40 41 42 43 44
compose strike_offset values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 3 4 1 2 3 4 2
+ 2 2 2 2 2 1 2 3 4 1 2 3 4 2 2 2 2 2 2
compose strike_held values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+ 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose read_edge values 7 13 28 30 45 14 15 16 17 18 19 20 21 22 23 24 25 26
+ 27 31 32 33 34 35 36 37 38 39 40 41 42 43 44
compose read_value values 0 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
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
tran 0.1n 13.5u 0 $&tmax uic
meas tran t_rwl when v(xdut.rwl0)=$&half rise=1 from=13u
meas tran t_se when v(xdut.xarr.xcol15.se)=$&half rise=1 from=13u
meas tran t_out when v(xdut.xarr.xcol15.sao)=$&half rise=1 from=13u
let offsets[1] = t_rwl - 13e-6
let offsets[2] = (t_rwl + t_se)/2 - 13e-6
let offsets[3] = t_se - 0.15*(t_se - t_rwl) - 13e-6
let offsets[4] = (t_se + t_out)/2 - 13e-6
let o1 = offsets[1]
let o2 = offsets[2]
let o3 = offsets[3]
let o4 = offsets[4]
let rwl_ns = o1*1e9
let se_ns = (t_se - 13e-6)*1e9
echo "rwl_ns = $&rwl_ns"
echo "se_ns = $&se_ns"

* struck run
alterparam istrike = 75u
alterparam o1 = $&o1
alterparam o2 = $&o2
alterparam o3 = $&o3
alterparam o4 = $&o4
reset
tran 0.1n 45.6u 0 $&tmax uic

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
    let t_check = t_check + 455n
    meas tran x_after find v(xdut.xarr.xcol15.xc0.x$node) at=$&t_check
    let changed = changed + ((x_after gt half) ne level)
    let t_check = t_check - 455n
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
