v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* boost.sym : symbol of the write wordline bootstrap
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BOOST dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SWN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VBST dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD18 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BOOST} -75 -26 0 0 0.2 0.2 {}
T {SWN} -75 14 0 0 0.2 0.2 {}
T {VBST} 75 -6 0 1 0.2 0.2 {}
T {VDD} -20 -55 0 0 0.2 0.2 {hcenter=true}
T {VDD18} 20 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -105 0 0 0.25 0.25 {}
T {@name} 80 85 0 1 0.2 0.2 {}
