v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* dice_cell.sym : symbol of the DICE bit cell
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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 80 80 100 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=WBL dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=WBLB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=WWL dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=RWL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RBL dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VNW dir=inout}
T {WBL} -75 -66 0 0 0.2 0.2 {}
T {WBLB} -75 -26 0 0 0.2 0.2 {}
T {WWL} -75 14 0 0 0.2 0.2 {}
T {RWL} -75 54 0 0 0.2 0.2 {}
T {RBL} 75 -6 0 1 0.2 0.2 {}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 80 0 0 0.2 0.2 {hcenter=true}
T {VNW} 75 74 0 1 0.2 0.2 {}
T {@symname} -80 -145 0 0 0.25 0.25 {}
T {@name} 80 125 0 1 0.2 0.2 {}
