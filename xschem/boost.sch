v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* boost.sch : bootstrap for the write wordline supply
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {boost} -760 -760 0 0 0.6 0.6 {}
T {Bootstrap for the write wordline supply} -760 -715 0 0 0.4 0.4 {}
T {switch gate buffer at VDD18} -460 -600 0 0 0.4 0.4 {}
T {precharge switch, VBST held at VDD outside a write} 160 -600 0 0 0.4 0.4 {}
T {n-well on VBST; the VDD18 gate keeps it off against the boosted node} 160 -560 0 0 0.3 0.3 {}
T {bootstrap capacitor, about 1 pF against 0.4 pF on VBST} 440 20 0 0 0.4 0.4 {}
T {bottom plate driver} -460 -120 0 0 0.4 0.4 {}
T {The NMOS is wide so that the plate is down before the switch closes.} -460 -80 0 0 0.3 0.3 {}
N -380 -520 -380 -490 {lab=VDD18}
N -440 -460 -420 -460 {lab=SWN}
N -380 -460 -320 -460 {lab=VDD18}
N -380 -230 -380 -200 {lab=VSS}
N -440 -260 -420 -260 {lab=SWN}
N -380 -260 -320 -260 {lab=VSS}
N -380 -430 -380 -360 {lab=SWNB}
N -380 -360 -380 -290 {lab=SWNB}
N -380 -360 -340 -360 {lab=SWNB}
N -120 -520 -120 -490 {lab=VDD18}
N -180 -460 -160 -460 {lab=SWNB}
N -120 -460 -60 -460 {lab=VDD18}
N -120 -230 -120 -200 {lab=VSS}
N -180 -260 -160 -260 {lab=SWNB}
N -120 -260 -60 -260 {lab=VSS}
N -120 -430 -120 -360 {lab=SWG}
N -120 -360 -120 -290 {lab=SWG}
N -120 -360 -80 -360 {lab=SWG}
N 320 -500 320 -470 {lab=VDD}
N 260 -440 280 -440 {lab=SWG}
N 320 -440 380 -440 {lab=VBST}
N 320 -410 320 -340 {lab=VBST}
N 320 -340 360 -340 {lab=VBST}
N 320 -340 320 80 {lab=VBST}
N -380 20 -380 50 {lab=VDD}
N -440 80 -420 80 {lab=BOOST}
N -380 80 -320 80 {lab=VDD}
N -380 310 -380 340 {lab=VSS}
N -440 280 -420 280 {lab=BOOST}
N -380 280 -320 280 {lab=VSS}
N -380 110 -380 180 {lab=PLB}
N -380 180 -380 250 {lab=PLB}
N -380 180 -340 180 {lab=PLB}
N -120 20 -120 50 {lab=VDD}
N -180 80 -160 80 {lab=PLB}
N -120 80 -60 80 {lab=VDD}
N -120 310 -120 340 {lab=VSS}
N -180 280 -160 280 {lab=PLB}
N -120 280 -60 280 {lab=VSS}
N -120 110 -120 180 {lab=PLATE}
N -120 180 -120 250 {lab=PLATE}
N -120 180 320 180 {lab=PLATE}
N 320 140 320 180 {lab=PLATE}
C {sky130_fd_pr/pfet_01v8.sym} -400 -460 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} -400 -260 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} -140 -460 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} -140 -260 0 0 {name=MN2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=MS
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 80 0 0 {name=MP3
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
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 280 0 0 {name=MN3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 80 0 0 {name=MP4
L=0.35
W=10
nf=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 280 0 0 {name=MN4
L=0.35
W=20
nf=1
ad=5.8
as=5.8
pd=40.58
ps=40.58
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 110 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {ipin.sym} -700 -560 0 0 {name=p0 lab=BOOST}
C {ipin.sym} -700 -520 0 0 {name=p1 lab=SWN}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=VBST}
C {iopin.sym} -700 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} -700 -400 0 0 {name=p4 lab=VDD18}
C {iopin.sym} -700 -360 0 0 {name=p5 lab=VSS}
C {lab_pin.sym} -380 -520 0 1 {name=l7 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -440 -460 0 0 {name=l8 sig_type=std_logic lab=SWN}
C {lab_pin.sym} -320 -460 0 1 {name=l9 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -380 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -260 0 0 {name=l11 sig_type=std_logic lab=SWN}
C {lab_pin.sym} -320 -260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -360 0 1 {name=l13 sig_type=std_logic lab=SWNB}
C {lab_pin.sym} -120 -520 0 1 {name=l14 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -180 -460 0 0 {name=l15 sig_type=std_logic lab=SWNB}
C {lab_pin.sym} -60 -460 0 1 {name=l16 sig_type=std_logic lab=VDD18}
C {lab_pin.sym} -120 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -260 0 0 {name=l18 sig_type=std_logic lab=SWNB}
C {lab_pin.sym} -60 -260 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -360 0 1 {name=l20 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 320 -500 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -440 0 0 {name=l22 sig_type=std_logic lab=SWG}
C {lab_pin.sym} 380 -440 0 1 {name=l23 sig_type=std_logic lab=VBST}
C {lab_pin.sym} 360 -340 0 1 {name=l24 sig_type=std_logic lab=VBST}
C {lab_pin.sym} -380 20 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 80 0 0 {name=l26 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} -320 80 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 340 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 280 0 0 {name=l29 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} -320 280 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 180 0 1 {name=l31 sig_type=std_logic lab=PLB}
C {lab_pin.sym} -120 20 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 80 0 0 {name=l33 sig_type=std_logic lab=PLB}
C {lab_pin.sym} -60 80 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 340 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 280 0 0 {name=l36 sig_type=std_logic lab=PLB}
C {lab_pin.sym} -60 280 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 180 0 1 {name=l38 sig_type=std_logic lab=PLATE}
