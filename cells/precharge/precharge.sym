v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BL dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BLB dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=PRE_B dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {BL} -72.5 -20 0 0 0.2 0.2 {vcenter=true}
T {BLB} 72.5 -20 0 1 0.2 0.2 {vcenter=true}
T {PRE_B} -72.5 20 0 0 0.2 0.2 {vcenter=true}
T {VDD} 0 -52.5 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 15 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -77.5 0 0 0.2 0.2 {}
