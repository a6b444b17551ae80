v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* up_shifter.sch : core to 1.8 V level shifter that holds state
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {up_shifter} -760 -760 0 0 0.6 0.6 {}
T {Core to 1.8 V level shifter that holds state} -760 -715 0 0 0.4 0.4 {}
T {current limiters} -460 -600 0 0 0.4 0.4 {}
T {A 12 um device with its gate at ground gives at most 1.5 uA at fs, 0 C,
1.98 V, below what the pull-down sinks at 0.54 V there. Its gate does
not switch, so its large gate area stays off the latch nodes.} -460 -560 0 0 0.3 0.3 {}
T {cross-coupled pull-ups} -460 -230 0 0 0.4 0.4 {}
T {pull-downs from core levels} -620 180 0 0 0.4 0.4 {}
T {Each pull-down is three 2.5 um fingers. Narrower fingers lose over a
third of their current at fs and 0 C in the kit's models (four 1.5 um
fingers sank 1.33 uA against 1.51 uA for the limiter). Three of them with
the 12 um limiters keep the flip fast at weak_nmos and 0 C, and 7.5 um of
gate instead of 10 um speeds the sense amplifier's outputs.} -620 220 0 0 0.3 0.3 {}
T {output buffer, Q follows IN} 820 -320 0 0 0.4 0.4 {}
N -160 -440 -160 -410 {lab=VDD18}
N -220 -380 -200 -380 {lab=VSS}
N -160 -380 -100 -380 {lab=VDD18}
N 160 -440 160 -410 {lab=VDD18}
N 200 -380 220 -380 {lab=VSS}
N 100 -380 160 -380 {lab=VDD18}
N -220 -160 -200 -160 {lab=X}
N -160 -160 -100 -160 {lab=VDD18}
N 200 -160 220 -160 {lab=XB}
N 100 -160 160 -160 {lab=VDD18}
N -160 110 -160 140 {lab=VSS}
N -220 80 -200 80 {lab=IN}
N -160 80 -100 80 {lab=VSS}
N 160 110 160 140 {lab=VSS}
N 200 80 220 80 {lab=INB}
N 100 80 160 80 {lab=VSS}
N -160 -350 -160 -270 {lab=PA}
N -160 -270 -160 -190 {lab=PA}
N -160 -270 -120 -270 {lab=PA}
N -160 -130 -160 -40 {lab=XB}
N -160 -40 -160 20 {lab=XB}
N -160 20 -160 50 {lab=XB}
N -160 -40 -120 -40 {lab=XB}
N 160 -350 160 -270 {lab=PB}
N 160 -270 160 -190 {lab=PB}
N 120 -270 160 -270 {lab=PB}
N 160 -130 160 -40 {lab=X}
N 160 -40 160 20 {lab=X}
N 160 20 160 50 {lab=X}
N 120 -40 160 -40 {lab=X}
N 920 -260 920 -230 {lab=VDD18}
N 860 -200 880 -200 {lab=XB}
N 920 -200 980 -200 {lab=VDD18}
N 920 30 920 60 {lab=VSS}
N 860 0 880 0 {lab=XB}
N 920 0 980 0 {lab=VSS}
N 920 -170 920 -100 {lab=Q}
N 920 -100 920 -30 {lab=Q}
N 920 -100 960 -100 {lab=Q}
N -360 50 -360 20 {lab=XB}
N -360 110 -360 140 {lab=VSS}
N -420 80 -400 80 {lab=IN}
N -360 80 -300 80 {lab=VSS}
N -560 50 -560 20 {lab=XB}
N -560 110 -560 140 {lab=VSS}
N -620 80 -600 80 {lab=IN}
N -560 80 -500 80 {lab=VSS}
N 360 50 360 20 {lab=X}
N 360 110 360 140 {lab=VSS}
N 400 80 420 80 {lab=INB}
N 300 80 360 80 {lab=VSS}
N 560 50 560 20 {lab=X}
N 560 110 560 140 {lab=VSS}
N 600 80 620 80 {lab=INB}
N 500 80 560 80 {lab=VSS}
N -360 20 -160 20 {lab=XB}
N -560 20 -360 20 {lab=XB}
N 160 20 360 20 {lab=X}
N 360 20 560 20 {lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 80 0 0 {name=MN1A
L=0.35
W=2.5
nf=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -380 80 0 0 {name=MN1B
L=0.35
W=2.5
nf=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 80 0 0 {name=MN1C
L=0.35
W=2.5
nf=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 80 0 1 {name=MN2A
L=0.35
W=2.5
nf=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 80 0 1 {name=MN2B
L=0.35
W=2.5
nf=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 80 0 1 {name=MN2C
L=0.35
W=2.5
nf=1
ad=0.725
as=0.725
pd=5.58
ps=5.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 -380 0 0 {name=ML1
L=12
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -380 0 1 {name=ML2
L=12
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 -160 0 0 {name=MP1
L=0.5
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 0 1 {name=MP2
L=0.5
W=0.42
nf=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPO
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNO
L=0.15
W=0.65
nf=1
ad=0.1885
as=0.1885
pd=1.88
ps=1.88
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X}
C {ipin.sym} -700 -560 0 0 {name=p0 lab=IN}
C {ipin.sym} -700 -520 0 0 {name=p1 lab=INB}
C {opin.sym} -700 -480 0 0 {name=p2 lab=Q}
C {iopin.sym} -700 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} -700 -400 0 0 {name=p4 lab=VDD18}
C {iopin.sym} -700 -360 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} -160 -440 0 1 {name=l7 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -220 -380 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -380 0 1 {name=l9 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 160 -440 0 0 {name=l10 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 220 -380 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -380 0 0 {name=l12 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -220 -160 0 0 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} -100 -160 0 1 {name=l14 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 220 -160 0 1 {name=l15 sig_type=std_logic lab=XB}
C {lab_pin.sym} 100 -160 0 0 {name=l16 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -160 140 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 80 0 0 {name=l18 sig_type=std_logic lab=IN}
C {lab_pin.sym} -100 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 140 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l21 sig_type=std_logic lab=INB}
C {lab_pin.sym} 100 80 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -270 0 1 {name=l23 sig_type=std_logic lab=PA}
C {lab_pin.sym} -120 -40 0 1 {name=l24 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 -270 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -40 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -260 0 1 {name=l27 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 860 -200 0 0 {name=l28 sig_type=std_logic lab=XB}
C {lab_pin.sym} 980 -200 0 1 {name=l29 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} 920 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l31 sig_type=std_logic lab=XB}
C {lab_pin.sym} 980 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -100 0 1 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} -360 140 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 80 0 0 {name=l35 sig_type=std_logic lab=IN}
C {lab_pin.sym} -300 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 140 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -620 80 0 0 {name=l38 sig_type=std_logic lab=IN}
C {lab_pin.sym} -500 80 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 140 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l41 sig_type=std_logic lab=INB}
C {lab_pin.sym} 300 80 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 140 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l44 sig_type=std_logic lab=INB}
C {lab_pin.sym} 500 80 0 0 {name=l45 sig_type=std_logic lab=VSS}
