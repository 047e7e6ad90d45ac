v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column 0} 160 -560 0 0 0.4 0.4 {}
T {Column 1} 880 -560 0 0 0.4 0.4 {}
N 220 -260 220 -230 {lab=BL}
N 220 -170 220 -140 {lab=BL0}
N 140 -200 180 -200 {lab=SEL_B}
N 220 -200 260 -200 {lab=VSS}
N 220 -480 220 -450 {lab=BL0}
N 220 -390 220 -360 {lab=BL}
N 140 -420 180 -420 {lab=SEL}
N 220 -420 260 -420 {lab=VDD}
N 580 -260 580 -230 {lab=BLB}
N 580 -170 580 -140 {lab=BLB0}
N 500 -200 540 -200 {lab=SEL_B}
N 580 -200 620 -200 {lab=VSS}
N 580 -480 580 -450 {lab=BLB0}
N 580 -390 580 -360 {lab=BLB}
N 500 -420 540 -420 {lab=SEL}
N 580 -420 620 -420 {lab=VDD}
N 940 -260 940 -230 {lab=BL}
N 940 -170 940 -140 {lab=BL1}
N 860 -200 900 -200 {lab=SEL}
N 940 -200 980 -200 {lab=VSS}
N 940 -480 940 -450 {lab=BL1}
N 940 -390 940 -360 {lab=BL}
N 860 -420 900 -420 {lab=SEL_B}
N 940 -420 980 -420 {lab=VDD}
N 1300 -260 1300 -230 {lab=BLB}
N 1300 -170 1300 -140 {lab=BLB1}
N 1220 -200 1260 -200 {lab=SEL}
N 1300 -200 1340 -200 {lab=VSS}
N 1300 -480 1300 -450 {lab=BLB1}
N 1300 -390 1300 -360 {lab=BLB}
N 1220 -420 1260 -420 {lab=SEL_B}
N 1300 -420 1340 -420 {lab=VDD}
N 1500 -560 1560 -560 {lab=BL0}
N 1500 -510 1560 -510 {lab=BLB0}
N 1500 -460 1560 -460 {lab=BL1}
N 1500 -410 1560 -410 {lab=BLB1}
N 1500 -360 1560 -360 {lab=BL}
N 1500 -310 1560 -310 {lab=BLB}
N 1500 -260 1560 -260 {lab=SEL}
N 1500 -210 1560 -210 {lab=SEL_B}
N 1500 -160 1560 -160 {lab=VDD}
N 1500 -110 1560 -110 {lab=VSS}
C {iopin.sym} 1500 -560 0 1 {name=p1 lab=BL0}
C {iopin.sym} 1500 -510 0 1 {name=p2 lab=BLB0}
C {iopin.sym} 1500 -460 0 1 {name=p3 lab=BL1}
C {iopin.sym} 1500 -410 0 1 {name=p4 lab=BLB1}
C {iopin.sym} 1500 -360 0 1 {name=p5 lab=BL}
C {iopin.sym} 1500 -310 0 1 {name=p6 lab=BLB}
C {ipin.sym} 1500 -260 0 1 {name=p7 lab=SEL}
C {ipin.sym} 1500 -210 0 1 {name=p8 lab=SEL_B}
C {iopin.sym} 1500 -160 0 1 {name=p9 lab=VDD}
C {iopin.sym} 1500 -110 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 220 -260 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 220 -140 0 1 {name=l2 lab=BL0}
C {lab_pin.sym} 140 -200 0 0 {name=l3 lab=SEL_B}
C {lab_pin.sym} 260 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MN0
L=0.15
W=1.68
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -480 0 1 {name=l5 lab=BL0}
C {lab_pin.sym} 220 -360 0 1 {name=l6 lab=BL}
C {lab_pin.sym} 140 -420 0 0 {name=l7 lab=SEL}
C {lab_pin.sym} 260 -420 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=MP0
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -260 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 580 -140 0 1 {name=l10 lab=BLB0}
C {lab_pin.sym} 500 -200 0 0 {name=l11 lab=SEL_B}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -200 0 0 {name=MN0B
L=0.15
W=1.68
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -480 0 1 {name=l13 lab=BLB0}
C {lab_pin.sym} 580 -360 0 1 {name=l14 lab=BLB}
C {lab_pin.sym} 500 -420 0 0 {name=l15 lab=SEL}
C {lab_pin.sym} 620 -420 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -420 0 0 {name=MP0B
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -260 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 940 -140 0 1 {name=l18 lab=BL1}
C {lab_pin.sym} 860 -200 0 0 {name=l19 lab=SEL}
C {lab_pin.sym} 980 -200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -200 0 0 {name=MN1
L=0.15
W=1.68
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -480 0 1 {name=l21 lab=BL1}
C {lab_pin.sym} 940 -360 0 1 {name=l22 lab=BL}
C {lab_pin.sym} 860 -420 0 0 {name=l23 lab=SEL_B}
C {lab_pin.sym} 980 -420 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -420 0 0 {name=MP1
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 -260 0 1 {name=l25 lab=BLB}
C {lab_pin.sym} 1300 -140 0 1 {name=l26 lab=BLB1}
C {lab_pin.sym} 1220 -200 0 0 {name=l27 lab=SEL}
C {lab_pin.sym} 1340 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -200 0 0 {name=MN1B
L=0.15
W=1.68
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 -480 0 1 {name=l29 lab=BLB1}
C {lab_pin.sym} 1300 -360 0 1 {name=l30 lab=BLB}
C {lab_pin.sym} 1220 -420 0 0 {name=l31 lab=SEL_B}
C {lab_pin.sym} 1340 -420 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -420 0 0 {name=MP1B
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1560 -560 0 1 {name=l33 lab=BL0}
C {lab_pin.sym} 1560 -510 0 1 {name=l34 lab=BLB0}
C {lab_pin.sym} 1560 -460 0 1 {name=l35 lab=BL1}
C {lab_pin.sym} 1560 -410 0 1 {name=l36 lab=BLB1}
C {lab_pin.sym} 1560 -360 0 1 {name=l37 lab=BL}
C {lab_pin.sym} 1560 -310 0 1 {name=l38 lab=BLB}
C {lab_pin.sym} 1560 -260 0 1 {name=l39 lab=SEL}
C {lab_pin.sym} 1560 -210 0 1 {name=l40 lab=SEL_B}
C {lab_pin.sym} 1560 -160 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1560 -110 0 1 {name=l42 lab=VSS}
