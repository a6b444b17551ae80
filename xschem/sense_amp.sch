v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sense_amp.sch : precharged latch sense amplifier, RBL against VREF
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {sense_amp} -700 -810 0 0 0.6 0.6 {}
T {Precharged latch sense amplifier, RBL against VREF} -700 -765 0 0 0.4 0.4 {}
T {cross-coupled latch} -360 -650 0 0 0.4 0.4 {}
T {NMOS at 2 um so that the low side settles
against the leaking PMOS at weak_nmos} -360 -605 0 0 0.3 0.3 {}
T {tail and input pair} -360 320 0 0 0.4 0.4 {}
T {4 um inputs give about 4.6 mV sigma of offset
from the kit's Pelgrom figure} -360 365 0 0 0.3 0.3 {}
T {reset while SE is low} -700 -200 0 0 0.4 0.4 {}
T {output inverters, both low in reset
so the up-shifter holds Q} 760 -650 0 0 0.4 0.4 {}
N -160 -520 -160 -490 {lab=VDD}
N -220 -460 -200 -460 {lab=LB}
N -160 -460 -100 -460 {lab=VDD}
N 160 -520 160 -490 {lab=VDD}
N 200 -460 220 -460 {lab=LA}
N 100 -460 160 -460 {lab=VDD}
N -220 -300 -200 -300 {lab=LB}
N -160 -300 -100 -300 {lab=VSS}
N 200 -300 220 -300 {lab=LA}
N 100 -300 160 -300 {lab=VSS}
N -160 -430 -160 -380 {lab=LA}
N -160 -380 -160 -330 {lab=LA}
N -160 -380 -120 -380 {lab=LA}
N 160 -430 160 -380 {lab=LB}
N 160 -380 160 -330 {lab=LB}
N 120 -380 160 -380 {lab=LB}
N -220 40 -200 40 {lab=RBL}
N -160 40 -100 40 {lab=VSS}
N 200 40 220 40 {lab=VREF}
N 100 40 160 40 {lab=VSS}
N -160 -270 -160 -120 {lab=D1}
N -160 -120 -160 10 {lab=D1}
N -160 -120 -120 -120 {lab=D1}
N 160 -270 160 -120 {lab=D2}
N 160 -120 160 10 {lab=D2}
N 120 -120 160 -120 {lab=D2}
N -160 70 -160 110 {lab=T}
N 160 70 160 110 {lab=T}
N -160 110 0 110 {lab=T}
N 0 110 160 110 {lab=T}
N 0 110 0 160 {lab=T}
N 0 220 0 250 {lab=VSS}
N -60 190 -40 190 {lab=SE}
N 0 190 60 190 {lab=VSS}
N -580 -140 -580 -110 {lab=VDD}
N -580 -50 -580 -20 {lab=LA}
N -640 -80 -620 -80 {lab=SE}
N -580 -80 -520 -80 {lab=VDD}
N -580 60 -580 90 {lab=VDD}
N -580 150 -580 180 {lab=D1}
N -640 120 -620 120 {lab=SE}
N -580 120 -520 120 {lab=VDD}
N 540 -140 540 -110 {lab=VDD}
N 540 -50 540 -20 {lab=LB}
N 580 -80 600 -80 {lab=SE}
N 480 -80 540 -80 {lab=VDD}
N 540 60 540 90 {lab=VDD}
N 540 150 540 180 {lab=D2}
N 580 120 600 120 {lab=SE}
N 480 120 540 120 {lab=VDD}
N 840 -520 840 -490 {lab=VDD}
N 780 -460 800 -460 {lab=LB}
N 840 -460 900 -460 {lab=VDD}
N 840 -230 840 -200 {lab=VSS}
N 780 -260 800 -260 {lab=LB}
N 840 -260 900 -260 {lab=VSS}
N 840 -430 840 -360 {lab=OUT}
N 840 -360 840 -290 {lab=OUT}
N 840 -360 880 -360 {lab=OUT}
N 1100 -520 1100 -490 {lab=VDD}
N 1040 -460 1060 -460 {lab=LA}
N 1100 -460 1160 -460 {lab=VDD}
N 1100 -230 1100 -200 {lab=VSS}
N 1040 -260 1060 -260 {lab=LA}
N 1100 -260 1160 -260 {lab=VSS}
N 1100 -430 1100 -360 {lab=OUTB}
N 1100 -360 1100 -290 {lab=OUTB}
N 1100 -360 1140 -360 {lab=OUTB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 190 0 0 {name=MT
L=0.35
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 40 0 0 {name=MI1
L=0.35
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 40 0 1 {name=MI2
L=0.35
W=4
nf=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -300 0 0 {name=MN3
L=0.35
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -300 0 1 {name=MN4
L=0.35
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 -460 0 0 {name=MP5
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -460 0 1 {name=MP6
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -80 0 0 {name=MR1
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -80 0 1 {name=MR2
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 120 0 0 {name=MR3
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 120 0 1 {name=MR4
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -460 0 0 {name=MPO
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -260 0 0 {name=MNO
L=0.35
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -460 0 0 {name=MPP
L=0.35
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -260 0 0 {name=MNP
L=0.35
W=0.84
nf=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {ipin.sym} -640 -560 0 0 {name=p0 lab=RBL}
C {ipin.sym} -640 -520 0 0 {name=p1 lab=VREF}
C {ipin.sym} -640 -480 0 0 {name=p2 lab=SE}
C {opin.sym} -640 -440 0 0 {name=p3 lab=OUT}
C {opin.sym} -640 -400 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -640 -360 0 0 {name=p5 lab=VDD}
C {iopin.sym} -640 -320 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -160 -520 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -460 0 0 {name=l9 sig_type=std_logic lab=LB}
C {lab_pin.sym} -100 -460 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -520 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -460 0 1 {name=l12 sig_type=std_logic lab=LA}
C {lab_pin.sym} 100 -460 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l14 sig_type=std_logic lab=LB}
C {lab_pin.sym} -100 -300 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=LA}
C {lab_pin.sym} 100 -300 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -380 0 1 {name=l18 sig_type=std_logic lab=LA}
C {lab_pin.sym} 120 -380 0 0 {name=l19 sig_type=std_logic lab=LB}
C {lab_pin.sym} -220 40 0 0 {name=l20 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -100 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l22 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 100 40 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -120 0 1 {name=l24 sig_type=std_logic lab=D1}
C {lab_pin.sym} 120 -120 0 0 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} 0 110 0 1 {name=l26 sig_type=std_logic lab=T}
C {lab_pin.sym} 0 250 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 190 0 0 {name=l28 sig_type=std_logic lab=SE}
C {lab_pin.sym} 60 190 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -140 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -20 0 1 {name=l31 sig_type=std_logic lab=LA}
C {lab_pin.sym} -640 -80 0 0 {name=l32 sig_type=std_logic lab=SE}
C {lab_pin.sym} -520 -80 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 60 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 180 0 1 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} -640 120 0 0 {name=l36 sig_type=std_logic lab=SE}
C {lab_pin.sym} -520 120 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -140 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -20 0 0 {name=l39 sig_type=std_logic lab=LB}
C {lab_pin.sym} 600 -80 0 1 {name=l40 sig_type=std_logic lab=SE}
C {lab_pin.sym} 480 -80 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 60 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 180 0 0 {name=l43 sig_type=std_logic lab=D2}
C {lab_pin.sym} 600 120 0 1 {name=l44 sig_type=std_logic lab=SE}
C {lab_pin.sym} 480 120 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -520 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -460 0 0 {name=l47 sig_type=std_logic lab=LB}
C {lab_pin.sym} 900 -460 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -200 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -260 0 0 {name=l50 sig_type=std_logic lab=LB}
C {lab_pin.sym} 900 -260 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -360 0 1 {name=l52 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 -520 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -460 0 0 {name=l54 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1160 -460 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -260 0 0 {name=l57 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1160 -260 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -360 0 1 {name=l59 sig_type=std_logic lab=OUTB}
