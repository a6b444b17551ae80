* ==============================================================================
* column_preset.spice : stored data of the critical column at the start
* ==============================================================================

* Words 0 to 14 start holding 1 and word 15, the check word, holding 0. With
* the supplies at their full value from the first instant and uic, these
* nodes start the cells in a defined state, in place of fifteen write cycles
* that the benches do not score.

.ic v(xdut.xarr.xcol15.xc0.x1)={vdd} v(xdut.xarr.xcol15.xc0.x2)=0 v(xdut.xarr.xcol15.xc0.x3)={vdd} v(xdut.xarr.xcol15.xc0.x4)=0
.ic v(xdut.xarr.xcol15.xc1.x1)={vdd} v(xdut.xarr.xcol15.xc1.x2)=0 v(xdut.xarr.xcol15.xc1.x3)={vdd} v(xdut.xarr.xcol15.xc1.x4)=0
.ic v(xdut.xarr.xcol15.xc2.x1)={vdd} v(xdut.xarr.xcol15.xc2.x2)=0 v(xdut.xarr.xcol15.xc2.x3)={vdd} v(xdut.xarr.xcol15.xc2.x4)=0
.ic v(xdut.xarr.xcol15.xc3.x1)={vdd} v(xdut.xarr.xcol15.xc3.x2)=0 v(xdut.xarr.xcol15.xc3.x3)={vdd} v(xdut.xarr.xcol15.xc3.x4)=0
.ic v(xdut.xarr.xcol15.xc4.x1)={vdd} v(xdut.xarr.xcol15.xc4.x2)=0 v(xdut.xarr.xcol15.xc4.x3)={vdd} v(xdut.xarr.xcol15.xc4.x4)=0
.ic v(xdut.xarr.xcol15.xc5.x1)={vdd} v(xdut.xarr.xcol15.xc5.x2)=0 v(xdut.xarr.xcol15.xc5.x3)={vdd} v(xdut.xarr.xcol15.xc5.x4)=0
.ic v(xdut.xarr.xcol15.xc6.x1)={vdd} v(xdut.xarr.xcol15.xc6.x2)=0 v(xdut.xarr.xcol15.xc6.x3)={vdd} v(xdut.xarr.xcol15.xc6.x4)=0
.ic v(xdut.xarr.xcol15.xc7.x1)={vdd} v(xdut.xarr.xcol15.xc7.x2)=0 v(xdut.xarr.xcol15.xc7.x3)={vdd} v(xdut.xarr.xcol15.xc7.x4)=0
.ic v(xdut.xarr.xcol15.xc8.x1)={vdd} v(xdut.xarr.xcol15.xc8.x2)=0 v(xdut.xarr.xcol15.xc8.x3)={vdd} v(xdut.xarr.xcol15.xc8.x4)=0
.ic v(xdut.xarr.xcol15.xc9.x1)={vdd} v(xdut.xarr.xcol15.xc9.x2)=0 v(xdut.xarr.xcol15.xc9.x3)={vdd} v(xdut.xarr.xcol15.xc9.x4)=0
.ic v(xdut.xarr.xcol15.xc10.x1)={vdd} v(xdut.xarr.xcol15.xc10.x2)=0 v(xdut.xarr.xcol15.xc10.x3)={vdd} v(xdut.xarr.xcol15.xc10.x4)=0
.ic v(xdut.xarr.xcol15.xc11.x1)={vdd} v(xdut.xarr.xcol15.xc11.x2)=0 v(xdut.xarr.xcol15.xc11.x3)={vdd} v(xdut.xarr.xcol15.xc11.x4)=0
.ic v(xdut.xarr.xcol15.xc12.x1)={vdd} v(xdut.xarr.xcol15.xc12.x2)=0 v(xdut.xarr.xcol15.xc12.x3)={vdd} v(xdut.xarr.xcol15.xc12.x4)=0
.ic v(xdut.xarr.xcol15.xc13.x1)={vdd} v(xdut.xarr.xcol15.xc13.x2)=0 v(xdut.xarr.xcol15.xc13.x3)={vdd} v(xdut.xarr.xcol15.xc13.x4)=0
.ic v(xdut.xarr.xcol15.xc14.x1)={vdd} v(xdut.xarr.xcol15.xc14.x2)=0 v(xdut.xarr.xcol15.xc14.x3)={vdd} v(xdut.xarr.xcol15.xc14.x4)=0
.ic v(xdut.xarr.xcol15.xc15.x1)=0 v(xdut.xarr.xcol15.xc15.x2)={vdd} v(xdut.xarr.xcol15.xc15.x3)=0 v(xdut.xarr.xcol15.xc15.x4)={vdd}
