v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* sense_amp.sym : symbol of the read sense amplifier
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RBL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SE dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {RBL} -75 -46 0 0 0.2 0.2 {}
T {VREF} -75 -6 0 0 0.2 0.2 {}
T {SE} -75 34 0 0 0.2 0.2 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
T {OUTB} 75 14 0 1 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 60 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -125 0 0 0.25 0.25 {}
T {@name} 80 105 0 1 0.2 0.2 {}
