v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -20 120 -20 140 {}
L 4 20 120 20 140 {}
L 4 0 -140 0 -120 {}
L 4 60 120 60 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BL0 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BLB0 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=BL1 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=BLB1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=BL dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=BLB dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=SEL dir=in}
B 5 17.5 137.5 22.5 142.5 {name=SEL_B dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 57.5 137.5 62.5 142.5 {name=VSS dir=inout}
T {BL0} -72.5 -80 0 0 0.2 0.2 {vcenter=true}
T {BLB0} -72.5 -40 0 0 0.2 0.2 {vcenter=true}
T {BL1} -72.5 40 0 0 0.2 0.2 {vcenter=true}
T {BLB1} -72.5 80 0 0 0.2 0.2 {vcenter=true}
T {BL} 72.5 -20 0 1 0.2 0.2 {vcenter=true}
T {BLB} 72.5 20 0 1 0.2 0.2 {vcenter=true}
T {SEL} -20 112.5 2 0 0.15 0.15 {hcenter=true}
T {SEL_B} 20 112.5 2 0 0.15 0.15 {hcenter=true}
T {VSS} 60 112.5 2 0 0.15 0.15 {hcenter=true}
T {VDD} 0 -112.5 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -137.5 0 0 0.2 0.2 {}
