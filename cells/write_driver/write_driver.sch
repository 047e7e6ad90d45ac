v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} 140 -420 0 0 0.4 0.4 {}
T {DIN high pulls BLB low, so BL stays high and the cell stores 1.
DIN_B high pulls BL low, and the cell stores 0.
WE low leaves both lines free for the read.} 140 -380 0 0 0.25 0.25 {}
N 220 -290 220 -230 {lab=BL}
N 540 -290 540 -230 {lab=BLB}
N 220 -170 220 -140 {lab=MID}
N 220 -140 220 -110 {lab=MID}
N 540 -170 540 -140 {lab=MIDB}
N 540 -140 540 -110 {lab=MIDB}
N 220 -50 220 10 {lab=VSS}
N 540 -50 540 10 {lab=VSS}
N 220 10 540 10 {lab=VSS}
N 60 10 220 10 {lab=VSS}
N 120 -200 180 -200 {lab=WE}
N 580 -200 640 -200 {lab=WE}
N 120 -80 180 -80 {lab=DIN_B}
N 580 -80 640 -80 {lab=DIN}
N 220 -200 320 -200 {lab=VSS}
N 440 -200 540 -200 {lab=VSS}
N 220 -80 320 -80 {lab=VSS}
N 440 -80 540 -80 {lab=VSS}
N 60 -290 220 -290 {lab=BL}
N 540 -290 700 -290 {lab=BLB}
C {iopin.sym} 60 -290 0 1 {name=p1 lab=BL}
C {iopin.sym} 700 -290 0 0 {name=p2 lab=BLB}
C {ipin.sym} 640 -80 0 1 {name=p3 lab=DIN}
C {ipin.sym} 120 -80 0 0 {name=p4 lab=DIN_B}
C {ipin.sym} 120 -200 0 0 {name=p5 lab=WE}
C {iopin.sym} 60 10 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MWE1
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -200 0 1 {name=MWE2
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -80 0 0 {name=MDB
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -80 0 1 {name=MD
L=0.15
W=20
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 640 -200 0 1 {name=l1 lab=WE}
C {lab_pin.sym} 220 -140 0 1 {name=l2 lab=MID}
C {lab_pin.sym} 540 -140 0 0 {name=l3 lab=MIDB}
C {lab_pin.sym} 320 -200 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 440 -200 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 320 -80 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 440 -80 0 0 {name=l7 lab=VSS}
