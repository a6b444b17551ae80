* ==============================================================================
* precharge.sp : read line precharge time and off leakage
* ==============================================================================

.param tmax = 0.5n

* ------------------------------------------------------------------------------
* Read line, enable and the off device
* ------------------------------------------------------------------------------
* PCH_N falls from VDD18 through a kit buffer at 20 ns and rises again at the
* end of the 500 ns precharge phase. The line starts discharged and carries
* the sense_amp bench's RBL load: the MIM capacitor and the wire estimate,
* about 45 fF, with a sense amplifier input in reset as its next stage.
* A second precharge device holds its LINE at 0 V through VLEAK, so the
* current into the line with the gate at VDD18 is read at full VDS.

VVDD   vdd   0 {vdd}
VVDD18 vdd18 0 {vdd18}
VVREF  vref  0 {vdd-0.05}
VPCH   pch_src 0 PWL(0 {vdd18} 20n {vdd18} 21n 0 520n 0 521n {vdd18})
VLEAK  leak  0 0

XBP pch_src 0 0 vdd18 vdd18 pch_n sky130_fd_sc_hd__buf_2
CW_PCH pch_n 0 62f

XPR pch_n line vdd precharge
XCR line 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
CW_LINE line 0 20f
XSA line vref vdd se out outb vdd 0 sense_amp

XPL pch_n leak vdd precharge

.ic v(line)=0

* ------------------------------------------------------------------------------
* Runs and figures
* ------------------------------------------------------------------------------
* precharge_ns runs from PCH_N at mid-rail to the line within 10 mV of VDD.
* off_leak_pa averages the current into the held line over the last 100 ns,
* 80 ns after PCH_N has returned to VDD18.

.csparam tmax = {tmax}
.csparam half18 = {vdd18/2}
.csparam full = {vdd-0.01}

.control
set num_threads=1
save pch_n line i(vleak)
tran 0.1n 700n 0 $&tmax
meas tran t_pch when v(pch_n)=$&half18 fall=1
meas tran t_full when v(line)=$&full rise=1
meas tran i_off avg i(vleak) from=600n to=700n
let precharge_ns = (t_full - t_pch)*1e9
let off_leak_pa = i_off*1e12
echo "precharge_ns = $&precharge_ns"
echo "off_leak_pa = $&off_leak_pa"
.endc

.end
