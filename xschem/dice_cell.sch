v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* dice_cell.sch : DICE bit cell with decoupled read buffer
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {dice_cell} -360 -620 0 0 0.6 0.6 {}
T {DICE bit cell with decoupled read buffer} -360 -575 0 0 0.4 0.4 {}
T {storage, X1 = X3 = Q and X2 = X4 = QB} -40 -460 0 0 0.4 0.4 {}
T {NMOS at three times the PMOS width. The LVT PMOS is 5 to 50 times
stronger; with 0.84 um NMOS the cell powered up at fast into a stable
state with all four nodes at 0.47 V, drawing 2 uA through every cell.
PMOS wells on VNW, tied to VDD18: the reverse body bias cuts an off PMOS
at fs, 70 C from 253 to about 2 nA per um, so the cell holds down to 0.25 V.} -40 -415 0 0 0.3 0.3 {}
T {write access, one per node; minimum width, the boosted gate gives the drive} -40 130 0 0 0.4 0.4 {}
T {read buffer on X1, discharges RBL when Q is high} 1160 -460 0 0 0.4 0.4 {}
T {1 um keeps sigma(ln I) of the stack near 0.2} 1160 -415 0 0 0.3 0.3 {}
N 20 -320 20 -290 {lab=VDD}
N -40 -260 -20 -260 {lab=X4}
N 20 -260 80 -260 {lab=VNW}
N 20 -30 20 0 {lab=VSS}
N -40 -60 -20 -60 {lab=X2}
N 20 -60 80 -60 {lab=VSS}
N 20 -230 20 -160 {lab=X1}
N 20 -160 20 -90 {lab=X1}
N 20 -160 60 -160 {lab=X1}
N 300 -320 300 -290 {lab=VDD}
N 240 -260 260 -260 {lab=X1}
N 300 -260 360 -260 {lab=VNW}
N 300 -30 300 0 {lab=VSS}
N 240 -60 260 -60 {lab=X3}
N 300 -60 360 -60 {lab=VSS}
N 300 -230 300 -160 {lab=X2}
N 300 -160 300 -90 {lab=X2}
N 300 -160 340 -160 {lab=X2}
N 580 -320 580 -290 {lab=VDD}
N 520 -260 540 -260 {lab=X2}
N 580 -260 640 -260 {lab=VNW}
N 580 -30 580 0 {lab=VSS}
N 520 -60 540 -60 {lab=X4}
N 580 -60 640 -60 {lab=VSS}
N 580 -230 580 -160 {lab=X3}
N 580 -160 580 -90 {lab=X3}
N 580 -160 620 -160 {lab=X3}
N 860 -320 860 -290 {lab=VDD}
N 800 -260 820 -260 {lab=X3}
N 860 -260 920 -260 {lab=VNW}
N 860 -30 860 0 {lab=VSS}
N 800 -60 820 -60 {lab=X1}
N 860 -60 920 -60 {lab=VSS}
N 860 -230 860 -160 {lab=X4}
N 860 -160 860 -90 {lab=X4}
N 860 -160 900 -160 {lab=X4}
N 20 210 20 240 {lab=WBL}
N 20 300 20 330 {lab=X1}
N -40 270 -20 270 {lab=WWL}
N 20 270 80 270 {lab=VSS}
N 300 210 300 240 {lab=WBLB}
N 300 300 300 330 {lab=X2}
N 240 270 260 270 {lab=WWL}
N 300 270 360 270 {lab=VSS}
N 580 210 580 240 {lab=WBL}
N 580 300 580 330 {lab=X3}
N 520 270 540 270 {lab=WWL}
N 580 270 640 270 {lab=VSS}
N 860 210 860 240 {lab=WBLB}
N 860 300 860 330 {lab=X4}
N 800 270 820 270 {lab=WWL}
N 860 270 920 270 {lab=VSS}
N 1220 -320 1220 -290 {lab=RBL}
N 1160 -260 1180 -260 {lab=RWL}
N 1220 -260 1280 -260 {lab=VSS}
N 1220 -30 1220 0 {lab=VSS}
N 1160 -60 1180 -60 {lab=X1}
N 1220 -60 1280 -60 {lab=VSS}
N 1220 -230 1220 -160 {lab=RN}
N 1220 -160 1220 -90 {lab=RN}
N 1220 -160 1260 -160 {lab=RN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=MN1
L=0.35
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -260 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -60 0 0 {name=MN2
L=0.35
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -260 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -60 0 0 {name=MN3
L=0.35
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -260 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -60 0 0 {name=MN4
L=0.35
W=1.26
nf=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 270 0 0 {name=MA1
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 270 0 0 {name=MA2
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 270 0 0 {name=MA3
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 270 0 0 {name=MA4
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
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -260 0 0 {name=MR1
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -60 0 0 {name=MR2
L=0.35
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {ipin.sym} -300 -420 0 0 {name=p0 lab=WBL}
C {ipin.sym} -300 -380 0 0 {name=p1 lab=WBLB}
C {ipin.sym} -300 -340 0 0 {name=p2 lab=WWL}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=RWL}
C {opin.sym} -300 -260 0 0 {name=p4 lab=RBL}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=VSS}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=VNW}
C {lab_pin.sym} 20 -320 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -260 0 0 {name=l9 sig_type=std_logic lab=X4}
C {lab_pin.sym} 80 -260 0 1 {name=l10 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -60 0 0 {name=l12 sig_type=std_logic lab=X2}
C {lab_pin.sym} 80 -60 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -160 0 1 {name=l14 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 -320 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -260 0 0 {name=l16 sig_type=std_logic lab=X1}
C {lab_pin.sym} 360 -260 0 1 {name=l17 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 300 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -60 0 0 {name=l19 sig_type=std_logic lab=X3}
C {lab_pin.sym} 360 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -160 0 1 {name=l21 sig_type=std_logic lab=X2}
C {lab_pin.sym} 580 -320 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -260 0 0 {name=l23 sig_type=std_logic lab=X2}
C {lab_pin.sym} 640 -260 0 1 {name=l24 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 580 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -60 0 0 {name=l26 sig_type=std_logic lab=X4}
C {lab_pin.sym} 640 -60 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l28 sig_type=std_logic lab=X3}
C {lab_pin.sym} 860 -320 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -260 0 0 {name=l30 sig_type=std_logic lab=X3}
C {lab_pin.sym} 920 -260 0 1 {name=l31 sig_type=std_logic lab=VNW}
C {lab_pin.sym} 860 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -60 0 0 {name=l33 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920 -60 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -160 0 1 {name=l35 sig_type=std_logic lab=X4}
C {lab_pin.sym} 20 210 0 1 {name=l36 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 20 330 0 1 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} -40 270 0 0 {name=l38 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 80 270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 210 0 1 {name=l40 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 300 330 0 1 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 240 270 0 0 {name=l42 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 360 270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 210 0 1 {name=l44 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 580 330 0 1 {name=l45 sig_type=std_logic lab=X3}
C {lab_pin.sym} 520 270 0 0 {name=l46 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 640 270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 210 0 1 {name=l48 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 860 330 0 1 {name=l49 sig_type=std_logic lab=X4}
C {lab_pin.sym} 800 270 0 0 {name=l50 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 920 270 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -320 0 1 {name=l52 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1160 -260 0 0 {name=l53 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1280 -260 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -60 0 0 {name=l56 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1280 -60 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -160 0 1 {name=l58 sig_type=std_logic lab=RN}
