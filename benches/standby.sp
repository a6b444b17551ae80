* ==============================================================================
* standby.sp : idle array leakage from the core supply and the cell wells
* ==============================================================================

.param tramp = 1u

* ------------------------------------------------------------------------------
* Supplies, checkerboard fill and idle controls
* ------------------------------------------------------------------------------
* The array is filled with a checkerboard, one row every 100 ns, then left
* idle: wordlines, write enable and the precharge gate low, so the read lines
* are held at VDD as between accesses. A DICE cell that only powers up would
* be left balanced at its symmetric point by a simulator, which no real cell
* is, so every cell is written. The write wordlines are pulsed to VDD18 from
* the bench; the boost is not part of this bench. PCH_N is held low and PCH,
* its VDD18-level inverse, at VDD18, as in an idle cycle. The cells' PMOS wells
* have their own source at the VDD18 level (VDD18 in the macro), so the bench
* prints the core current, the well current and their sum, which the rows
* judge.

VVDD   vdd   0 PWL(0 0 {tramp} {vdd})
VVDD18 vdd18 0 PWL(0 0 {tramp} {vdd18})
VVNW   vnw   0 PWL(0 0 {tramp} {vdd18})
VVREF  vref  0 PWL(0 0 {tramp} {vdd-0.05})
VVDDB  vddb  0 PWL(0 0 {tramp} {vdd})
VLOW   low   0 0
VWREN  wren_src 0 PWL(0 0 1.1u 0 {1.1u+2n} {vdd} 2.8u {vdd} {2.8u+2n} 0)
VDE deven_src 0 PWL(0 0 1.28u 0 {1.28u+2n} {vdd} 1.38u {vdd} {1.38u+2n} 0 1.48u 0 {1.48u+2n} {vdd} 1.58u {vdd} {1.58u+2n} 0 1.68u 0 {1.68u+2n} {vdd} 1.78u {vdd} {1.78u+2n} 0 1.88u 0 {1.88u+2n} {vdd} 1.98u {vdd} {1.98u+2n} 0 2.08u 0 {2.08u+2n} {vdd} 2.18u {vdd} {2.18u+2n} 0 2.28u 0 {2.28u+2n} {vdd} 2.38u {vdd} {2.38u+2n} 0 2.48u 0 {2.48u+2n} {vdd} 2.58u {vdd} {2.58u+2n} 0 2.68u 0 {2.68u+2n} {vdd})
VDO dodd_src  0 PWL(0 {vdd} 1.28u {vdd} {1.28u+2n} 0 1.38u 0 {1.38u+2n} {vdd} 1.48u {vdd} {1.48u+2n} 0 1.58u 0 {1.58u+2n} {vdd} 1.68u {vdd} {1.68u+2n} 0 1.78u 0 {1.78u+2n} {vdd} 1.88u {vdd} {1.88u+2n} 0 1.98u 0 {1.98u+2n} {vdd} 2.08u {vdd} {2.08u+2n} 0 2.18u 0 {2.18u+2n} {vdd} 2.28u {vdd} {2.28u+2n} 0 2.38u 0 {2.38u+2n} {vdd} 2.48u {vdd} {2.48u+2n} 0 2.58u 0 {2.58u+2n} {vdd} 2.68u {vdd} {2.68u+2n} 0)
XLOW   low      0 0 vddb vddb idle  sky130_fd_sc_hd__buf_2
XWREN  wren_src 0 0 vddb vddb wren  sky130_fd_sc_hd__buf_2
XDE    deven_src 0 0 vddb vddb deven sky130_fd_sc_hd__buf_2
XDO    dodd_src 0 0 vddb vddb dodd  sky130_fd_sc_hd__buf_2

VW0  w0_src 0 PWL(0 0 1.2u 0 {1.2u+2n} {vdd18} {1.2u+62n} {vdd18} {1.2u+64n} 0)
VW1  w1_src 0 PWL(0 0 1.3u 0 {1.3u+2n} {vdd18} {1.3u+62n} {vdd18} {1.3u+64n} 0)
VW2  w2_src 0 PWL(0 0 1.4u 0 {1.4u+2n} {vdd18} {1.4u+62n} {vdd18} {1.4u+64n} 0)
VW3  w3_src 0 PWL(0 0 1.5u 0 {1.5u+2n} {vdd18} {1.5u+62n} {vdd18} {1.5u+64n} 0)
VW4  w4_src 0 PWL(0 0 1.6u 0 {1.6u+2n} {vdd18} {1.6u+62n} {vdd18} {1.6u+64n} 0)
VW5  w5_src 0 PWL(0 0 1.7u 0 {1.7u+2n} {vdd18} {1.7u+62n} {vdd18} {1.7u+64n} 0)
VW6  w6_src 0 PWL(0 0 1.8u 0 {1.8u+2n} {vdd18} {1.8u+62n} {vdd18} {1.8u+64n} 0)
VW7  w7_src 0 PWL(0 0 1.9u 0 {1.9u+2n} {vdd18} {1.9u+62n} {vdd18} {1.9u+64n} 0)
VW8  w8_src 0 PWL(0 0 2.0u 0 {2.0u+2n} {vdd18} {2.0u+62n} {vdd18} {2.0u+64n} 0)
VW9  w9_src 0 PWL(0 0 2.1u 0 {2.1u+2n} {vdd18} {2.1u+62n} {vdd18} {2.1u+64n} 0)
VW10 w10_src 0 PWL(0 0 2.2u 0 {2.2u+2n} {vdd18} {2.2u+62n} {vdd18} {2.2u+64n} 0)
VW11 w11_src 0 PWL(0 0 2.3u 0 {2.3u+2n} {vdd18} {2.3u+62n} {vdd18} {2.3u+64n} 0)
VW12 w12_src 0 PWL(0 0 2.4u 0 {2.4u+2n} {vdd18} {2.4u+62n} {vdd18} {2.4u+64n} 0)
VW13 w13_src 0 PWL(0 0 2.5u 0 {2.5u+2n} {vdd18} {2.5u+62n} {vdd18} {2.5u+64n} 0)
VW14 w14_src 0 PWL(0 0 2.6u 0 {2.6u+2n} {vdd18} {2.6u+62n} {vdd18} {2.6u+64n} 0)
VW15 w15_src 0 PWL(0 0 2.7u 0 {2.7u+2n} {vdd18} {2.7u+62n} {vdd18} {2.7u+64n} 0)

XBW0  w0_src 0 0 vdd18 vdd18 wwl0 sky130_fd_sc_hd__buf_2
XBW1  w1_src 0 0 vdd18 vdd18 wwl1 sky130_fd_sc_hd__buf_2
XBW2  w2_src 0 0 vdd18 vdd18 wwl2 sky130_fd_sc_hd__buf_2
XBW3  w3_src 0 0 vdd18 vdd18 wwl3 sky130_fd_sc_hd__buf_2
XBW4  w4_src 0 0 vdd18 vdd18 wwl4 sky130_fd_sc_hd__buf_2
XBW5  w5_src 0 0 vdd18 vdd18 wwl5 sky130_fd_sc_hd__buf_2
XBW6  w6_src 0 0 vdd18 vdd18 wwl6 sky130_fd_sc_hd__buf_2
XBW7  w7_src 0 0 vdd18 vdd18 wwl7 sky130_fd_sc_hd__buf_2
XBW8  w8_src 0 0 vdd18 vdd18 wwl8 sky130_fd_sc_hd__buf_2
XBW9  w9_src 0 0 vdd18 vdd18 wwl9 sky130_fd_sc_hd__buf_2
XBW10 w10_src 0 0 vdd18 vdd18 wwl10 sky130_fd_sc_hd__buf_2
XBW11 w11_src 0 0 vdd18 vdd18 wwl11 sky130_fd_sc_hd__buf_2
XBW12 w12_src 0 0 vdd18 vdd18 wwl12 sky130_fd_sc_hd__buf_2
XBW13 w13_src 0 0 vdd18 vdd18 wwl13 sky130_fd_sc_hd__buf_2
XBW14 w14_src 0 0 vdd18 vdd18 wwl14 sky130_fd_sc_hd__buf_2
XBW15 w15_src 0 0 vdd18 vdd18 wwl15 sky130_fd_sc_hd__buf_2

.include netlists/replica.spice
.include netlists/column.spice
.include netlists/array.spice

XARR deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd deven dodd
+ wren idle vdd18 vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ idle idle idle idle vdd vdd18 vnw 0 array

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.tran 10n 5u 0 50n

.control
set num_threads=1
save i(vvdd) i(vvnw)
run
meas tran i_core avg i(vvdd) from=4u to=5u
meas tran i_well avg i(vvnw) from=4u to=5u
let core_ua = -i_core*1e6
let well_ua = -i_well*1e6
let array_ua = core_ua + well_ua
echo "core_ua = $&core_ua"
echo "well_ua = $&well_ua"
echo "array_ua = $&array_ua"
.endc

.end
