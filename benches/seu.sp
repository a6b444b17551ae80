* ==============================================================================
* seu.sp : single-node strikes on a cell in hold and during reads
* ==============================================================================

.param period  = 1u
.param tramp   = 1u
.param istrike = 75u
.param stop    = 37.6u

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* Cycle c is launched 20 ns after the rising edge at c + 0.5 us and has its
* access phase from c + 1 us. Word 0 of the critical column is written 0 in
* cycle 1 and held through the idle cycle 2, written 1 in cycle 4 and held
* through cycle 5, then read in cycles 6 to 20; it is written 0 in cycle 21
* and read in cycles 22 to 36. Pins come through kit buffers.

VVDD   vdd   0 PWL(0 0 {tramp} {vdd})
VVDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VVREF  vref  0 PWL(0 0 {tramp} {vdd-0.05})

VCLK clk_src 0 PULSE(0 {vdd18} {period/2} 1n 1n {period/2-1n} {period})
VCE  ce_src  0 PWL(0 0 1.52u 0 {1.52u+2n} {vdd18} 2.52u {vdd18} {2.52u+2n} 0
+ 3.52u 0 {3.52u+2n} {vdd18} 5.52u {vdd18} {5.52u+2n} 0 6.52u 0 {6.52u+2n} {vdd18}
+ 37.52u {vdd18} {37.52u+2n} 0)
VWE  we_src  0 PWL(0 0 1.52u 0 {1.52u+2n} {vdd18} 2.52u {vdd18} {2.52u+2n} 0
+ 4.52u 0 {4.52u+2n} {vdd18} 5.52u {vdd18} {5.52u+2n} 0
+ 21.52u 0 {21.52u+2n} {vdd18} 22.52u {vdd18} {22.52u+2n} 0)
VD   d_src   0 PWL(0 0 4.52u 0 {4.52u+2n} {vdd18} 21.52u {vdd18} {21.52u+2n} 0)
VLOW low     0 0

XBCLK clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
XBCE  ce_src  0 0 vdd18 vdd18 ce  sky130_fd_sc_hd__buf_2
XBWE  we_src  0 0 vdd18 vdd18 we  sky130_fd_sc_hd__buf_2
XBD   d_src   0 0 vdd18 vdd18 d15 sky130_fd_sc_hd__buf_2
XBLOW low     0 0 vdd18 vdd18 lo  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Macro, critical column
* ------------------------------------------------------------------------------
* RSEL = 2 (k = 3), the setting that calibration reaches at typical.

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
* of word 0. In hold every node takes both signs. In reads, X1 drives the
* read stack and is struck at 10, 40, 100 and 200 ns after the falling edge,
* which spans RWL, the discharge and SE from fast to slow; X2 to X4 are
* struck once a read at 40 ns.

.param ton  = 10p
.param tflat = 70p
.param toff = 80p

ISX1 0 xdut.xarr.xcol15.xc0.x1 PWL(0 0
+ 2.600u 0 {2.600u+ton} {istrike} {2.600u+tflat} {istrike} {2.600u+toff} 0
+ 2.700u 0 {2.700u+ton} {-istrike} {2.700u+tflat} {-istrike} {2.700u+toff} 0
+ 5.600u 0 {5.600u+ton} {istrike} {5.600u+tflat} {istrike} {5.600u+toff} 0
+ 5.700u 0 {5.700u+ton} {-istrike} {5.700u+tflat} {-istrike} {5.700u+toff} 0
+ 8.010u 0 {8.010u+ton} {istrike} {8.010u+tflat} {istrike} {8.010u+toff} 0
+ 9.040u 0 {9.040u+ton} {istrike} {9.040u+tflat} {istrike} {9.040u+toff} 0
+ 10.100u 0 {10.100u+ton} {istrike} {10.100u+tflat} {istrike} {10.100u+toff} 0
+ 11.200u 0 {11.200u+ton} {istrike} {11.200u+tflat} {istrike} {11.200u+toff} 0
+ 12.010u 0 {12.010u+ton} {-istrike} {12.010u+tflat} {-istrike} {12.010u+toff} 0
+ 13.040u 0 {13.040u+ton} {-istrike} {13.040u+tflat} {-istrike} {13.040u+toff} 0
+ 14.100u 0 {14.100u+ton} {-istrike} {14.100u+tflat} {-istrike} {14.100u+toff} 0
+ 15.200u 0 {15.200u+ton} {-istrike} {15.200u+tflat} {-istrike} {15.200u+toff} 0
+ 23.010u 0 {23.010u+ton} {istrike} {23.010u+tflat} {istrike} {23.010u+toff} 0
+ 24.040u 0 {24.040u+ton} {istrike} {24.040u+tflat} {istrike} {24.040u+toff} 0
+ 25.100u 0 {25.100u+ton} {istrike} {25.100u+tflat} {istrike} {25.100u+toff} 0
+ 26.200u 0 {26.200u+ton} {istrike} {26.200u+tflat} {istrike} {26.200u+toff} 0
+ 27.010u 0 {27.010u+ton} {-istrike} {27.010u+tflat} {-istrike} {27.010u+toff} 0
+ 28.040u 0 {28.040u+ton} {-istrike} {28.040u+tflat} {-istrike} {28.040u+toff} 0
+ 29.100u 0 {29.100u+ton} {-istrike} {29.100u+tflat} {-istrike} {29.100u+toff} 0
+ 30.200u 0 {30.200u+ton} {-istrike} {30.200u+tflat} {-istrike} {30.200u+toff} 0)

ISX2 0 xdut.xarr.xcol15.xc0.x2 PWL(0 0
+ 2.800u 0 {2.800u+ton} {istrike} {2.800u+tflat} {istrike} {2.800u+toff} 0
+ 2.900u 0 {2.900u+ton} {-istrike} {2.900u+tflat} {-istrike} {2.900u+toff} 0
+ 5.800u 0 {5.800u+ton} {istrike} {5.800u+tflat} {istrike} {5.800u+toff} 0
+ 5.900u 0 {5.900u+ton} {-istrike} {5.900u+tflat} {-istrike} {5.900u+toff} 0
+ 16.040u 0 {16.040u+ton} {istrike} {16.040u+tflat} {istrike} {16.040u+toff} 0
+ 17.040u 0 {17.040u+ton} {-istrike} {17.040u+tflat} {-istrike} {17.040u+toff} 0
+ 31.040u 0 {31.040u+ton} {istrike} {31.040u+tflat} {istrike} {31.040u+toff} 0
+ 32.040u 0 {32.040u+ton} {-istrike} {32.040u+tflat} {-istrike} {32.040u+toff} 0)

ISX3 0 xdut.xarr.xcol15.xc0.x3 PWL(0 0
+ 3.000u 0 {3.000u+ton} {istrike} {3.000u+tflat} {istrike} {3.000u+toff} 0
+ 3.100u 0 {3.100u+ton} {-istrike} {3.100u+tflat} {-istrike} {3.100u+toff} 0
+ 6.000u 0 {6.000u+ton} {istrike} {6.000u+tflat} {istrike} {6.000u+toff} 0
+ 6.100u 0 {6.100u+ton} {-istrike} {6.100u+tflat} {-istrike} {6.100u+toff} 0
+ 18.040u 0 {18.040u+ton} {istrike} {18.040u+tflat} {istrike} {18.040u+toff} 0
+ 19.040u 0 {19.040u+ton} {-istrike} {19.040u+tflat} {-istrike} {19.040u+toff} 0
+ 33.040u 0 {33.040u+ton} {istrike} {33.040u+tflat} {istrike} {33.040u+toff} 0
+ 34.040u 0 {34.040u+ton} {-istrike} {34.040u+tflat} {-istrike} {34.040u+toff} 0)

ISX4 0 xdut.xarr.xcol15.xc0.x4 PWL(0 0
+ 3.200u 0 {3.200u+ton} {istrike} {3.200u+tflat} {istrike} {3.200u+toff} 0
+ 3.300u 0 {3.300u+ton} {-istrike} {3.300u+tflat} {-istrike} {3.300u+toff} 0
+ 6.200u 0 {6.200u+ton} {istrike} {6.200u+tflat} {istrike} {6.200u+toff} 0
+ 6.300u 0 {6.300u+ton} {-istrike} {6.300u+tflat} {-istrike} {6.300u+toff} 0
+ 20.040u 0 {20.040u+ton} {istrike} {20.040u+tflat} {istrike} {20.040u+toff} 0
+ 21.040u 0 {21.040u+ton} {-istrike} {21.040u+tflat} {-istrike} {21.040u+toff} 0
+ 35.040u 0 {35.040u+ton} {istrike} {35.040u+tflat} {istrike} {35.040u+toff} 0
+ 36.040u 0 {36.040u+ton} {-istrike} {36.040u+tflat} {-istrike} {36.040u+toff} 0)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* flips counts strikes after which X1 differs from its value before the
* strike. read_errors counts reads whose Q differs from the value written.

.csparam half   = {vdd/2}
.csparam half18 = {vdd18/2}
.csparam stop   = {stop}

.control
save xdut.xarr.xcol15.xc0.x1 q15
tran 20n $&stop

compose strikes values 2.6e-6 2.7e-6 2.8e-6 2.9e-6 3.0e-6 3.1e-6 3.2e-6 3.3e-6
+ 5.6e-6 5.7e-6 5.8e-6 5.9e-6 6.0e-6 6.1e-6 6.2e-6 6.3e-6
+ 8.01e-6 9.04e-6 10.1e-6 11.2e-6 12.01e-6 13.04e-6 14.1e-6 15.2e-6
+ 16.04e-6 17.04e-6 18.04e-6 19.04e-6 20.04e-6 21.04e-6
+ 23.01e-6 24.04e-6 25.1e-6 26.2e-6 27.01e-6 28.04e-6 29.1e-6 30.2e-6
+ 31.04e-6 32.04e-6 33.04e-6 34.04e-6 35.04e-6 36.04e-6
let flips = 0
let index = 0
while index < length(strikes)
  let t_before = strikes[index] - 5n
  let t_after  = strikes[index] + 90n
  meas tran x_before find v(xdut.xarr.xcol15.xc0.x1) at=$&t_before
  meas tran x_after  find v(xdut.xarr.xcol15.xc0.x1) at=$&t_after
  let flips = flips + ((x_before gt half) ne (x_after gt half))
  let index = index + 1
end

compose reads    values 3 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
+ 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
compose expected values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let read_errors = 0
let index = 0
while index < length(reads)
  let t_read = (reads[index] + 1.49)*1e-6
  meas tran q_read find v(q15) at=$&t_read
  let read_errors = read_errors + ((q_read gt half18) ne expected[index])
  let index = index + 1
end

echo "flips = $&flips"
echo "read_errors = $&read_errors"
.endc

.end
