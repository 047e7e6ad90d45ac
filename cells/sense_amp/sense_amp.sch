v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch} 320 -600 0 0 0.4 0.4 {}
T {Input pair and footer} 320 160 0 0 0.4 0.4 {}
T {Output inverters} 1240 -600 0 0 0.4 0.4 {}
N 100 -450 100 -500 {lab=VDD}
N 240 -450 240 -500 {lab=VDD}
N 400 -450 400 -500 {lab=VDD}
N 400 -390 400 -360 {lab=X}
N 400 -360 400 -290 {lab=X}
N 100 -390 100 -360 {lab=X}
N 240 -390 240 -360 {lab=X}
N 100 -360 240 -360 {lab=X}
N 240 -360 400 -360 {lab=X}
N 400 -360 460 -360 {lab=X}
N 60 -420 40 -420 {lab=OUT}
N 200 -420 180 -420 {lab=SAE}
N 360 -420 340 -420 {lab=XB}
N 360 -260 340 -260 {lab=XB}
N 100 -420 140 -420 {lab=VDD}
N 240 -420 280 -420 {lab=VDD}
N 400 -420 440 -420 {lab=VDD}
N 400 -260 440 -260 {lab=VSS}
N 400 -120 440 -120 {lab=VSS}
N 400 -230 400 -190 {lab=P}
N 400 -190 400 -150 {lab=P}
N 400 -190 460 -190 {lab=P}
N 360 -120 300 -120 {lab=BL}
N 400 -90 400 -60 {lab=TAIL}
N 400 -60 600 -60 {lab=TAIL}
N 1100 -450 1100 -500 {lab=VDD}
N 960 -450 960 -500 {lab=VDD}
N 800 -450 800 -500 {lab=VDD}
N 800 -390 800 -360 {lab=XB}
N 800 -360 800 -290 {lab=XB}
N 1100 -390 1100 -360 {lab=XB}
N 960 -390 960 -360 {lab=XB}
N 1100 -360 960 -360 {lab=XB}
N 960 -360 800 -360 {lab=XB}
N 800 -360 740 -360 {lab=XB}
N 1140 -420 1160 -420 {lab=OUTB}
N 1000 -420 1020 -420 {lab=SAE}
N 840 -420 860 -420 {lab=X}
N 840 -260 860 -260 {lab=X}
N 1100 -420 1060 -420 {lab=VDD}
N 960 -420 920 -420 {lab=VDD}
N 800 -420 760 -420 {lab=VDD}
N 800 -260 760 -260 {lab=VSS}
N 800 -120 760 -120 {lab=VSS}
N 800 -230 800 -190 {lab=Q}
N 800 -190 800 -150 {lab=Q}
N 800 -190 740 -190 {lab=Q}
N 840 -120 900 -120 {lab=BLB}
N 800 -90 800 -60 {lab=TAIL}
N 800 -60 600 -60 {lab=TAIL}
N 600 -370 600 -400 {lab=XB}
N 600 -310 600 -280 {lab=X}
N 560 -340 540 -340 {lab=SAE}
N 600 -340 640 -340 {lab=VDD}
N 600 -60 600 -30 {lab=TAIL}
N 560 0 500 0 {lab=SAE}
N 600 0 640 0 {lab=VSS}
N 600 30 600 80 {lab=VSS}
N 1300 -330 1300 -500 {lab=VDD}
N 1300 -150 1300 80 {lab=VSS}
N 1300 -270 1300 -240 {lab=OUT}
N 1300 -240 1300 -210 {lab=OUT}
N 1300 -240 1360 -240 {lab=OUT}
N 1260 -300 1240 -300 {lab=X}
N 1240 -300 1240 -240 {lab=X}
N 1240 -240 1240 -180 {lab=X}
N 1240 -180 1260 -180 {lab=X}
N 1200 -240 1240 -240 {lab=X}
N 1300 -300 1340 -300 {lab=VDD}
N 1300 -180 1340 -180 {lab=VSS}
N 1600 -330 1600 -500 {lab=VDD}
N 1600 -150 1600 80 {lab=VSS}
N 1600 -270 1600 -240 {lab=OUTB}
N 1600 -240 1600 -210 {lab=OUTB}
N 1600 -240 1660 -240 {lab=OUTB}
N 1560 -300 1540 -300 {lab=XB}
N 1540 -300 1540 -240 {lab=XB}
N 1540 -240 1540 -180 {lab=XB}
N 1540 -180 1560 -180 {lab=XB}
N 1500 -240 1540 -240 {lab=XB}
N 1600 -300 1640 -300 {lab=VDD}
N 1600 -180 1640 -180 {lab=VSS}
N 40 -500 100 -500 {lab=VDD}
N 100 -500 240 -500 {lab=VDD}
N 240 -500 400 -500 {lab=VDD}
N 400 -500 800 -500 {lab=VDD}
N 800 -500 960 -500 {lab=VDD}
N 960 -500 1100 -500 {lab=VDD}
N 1100 -500 1300 -500 {lab=VDD}
N 1300 -500 1600 -500 {lab=VDD}
N 40 80 600 80 {lab=VSS}
N 600 80 1300 80 {lab=VSS}
N 1300 80 1600 80 {lab=VSS}
C {ipin.sym} 300 -120 0 0 {name=p1 lab=BL}
C {ipin.sym} 900 -120 0 1 {name=p2 lab=BLB}
C {ipin.sym} 500 0 0 0 {name=p3 lab=SAE}
C {opin.sym} 1360 -240 0 0 {name=p4 lab=OUT}
C {opin.sym} 1660 -240 0 0 {name=p5 lab=OUTB}
C {iopin.sym} 40 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} 40 80 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -420 0 0 {name=MKP1
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -420 0 0 {name=MRS1
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -420 0 0 {name=MPL1
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -260 0 0 {name=MNL1
L=0.15
W=4.18
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -120 0 0 {name=MIN1
L=0.25
W=4.6
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -420 0 1 {name=MKP2
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -420 0 1 {name=MRS2
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -420 0 1 {name=MPL2
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -260 0 1 {name=MNL2
L=0.15
W=4.18
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -120 0 1 {name=MIN2
L=0.25
W=4.6
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -340 0 0 {name=MEQ
L=0.35
W=0.84
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 0 0 0 {name=MFT
L=0.15
W=1.26
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -300 0 0 {name=MB1P
L=0.35
W=1.26
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -180 0 0 {name=MB1N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -300 0 0 {name=MB2P
L=0.35
W=1.26
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 -180 0 0 {name=MB2N
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 -360 0 1 {name=l1 lab=X}
C {lab_pin.sym} 40 -420 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 180 -420 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 340 -420 0 0 {name=l4 lab=XB}
C {lab_pin.sym} 340 -260 0 0 {name=l5 lab=XB}
C {lab_pin.sym} 140 -420 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -420 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 -420 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 440 -260 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 440 -120 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 460 -190 0 1 {name=l11 lab=P}
C {lab_pin.sym} 740 -360 0 0 {name=l12 lab=XB}
C {lab_pin.sym} 1160 -420 0 1 {name=l13 lab=OUTB}
C {lab_pin.sym} 1020 -420 0 1 {name=l14 lab=SAE}
C {lab_pin.sym} 860 -420 0 1 {name=l15 lab=X}
C {lab_pin.sym} 860 -260 0 1 {name=l16 lab=X}
C {lab_pin.sym} 1060 -420 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 920 -420 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 760 -420 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 760 -260 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 760 -120 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 740 -190 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 600 -400 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 600 -280 0 1 {name=l24 lab=X}
C {lab_pin.sym} 540 -340 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 640 -340 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 600 -60 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 640 0 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1200 -240 0 0 {name=l29 lab=X}
C {lab_pin.sym} 1340 -300 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1340 -180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1500 -240 0 0 {name=l32 lab=XB}
C {lab_pin.sym} 1640 -300 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1640 -180 0 1 {name=l34 lab=VSS}
N 220 370 220 340 {lab=TAIL}
N 180 400 140 400 {lab=VSS}
N 220 430 220 460 {lab=TAIL}
N 220 400 260 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MDI
L=0.25
W=2.3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 340 3 0 {name=l101 lab=TAIL}
C {lab_pin.sym} 140 400 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 220 460 1 0 {name=l103 lab=TAIL}
C {lab_pin.sym} 260 400 0 1 {name=l104 lab=VSS}
N 460 370 460 340 {lab=P}
N 420 400 380 400 {lab=VSS}
N 460 430 460 460 {lab=P}
N 460 400 500 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 400 0 0 {name=MDP
L=0.15
W=4.18
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 340 3 0 {name=l105 lab=P}
C {lab_pin.sym} 380 400 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 460 460 1 0 {name=l107 lab=P}
C {lab_pin.sym} 500 400 0 1 {name=l108 lab=VSS}
N 700 370 700 340 {lab=Q}
N 660 400 620 400 {lab=VSS}
N 700 430 700 460 {lab=Q}
N 700 400 740 400 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 400 0 0 {name=MDQ
L=0.15
W=4.18
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 340 3 0 {name=l109 lab=Q}
C {lab_pin.sym} 620 400 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 700 460 1 0 {name=l111 lab=Q}
C {lab_pin.sym} 740 400 0 1 {name=l112 lab=VSS}
T {Dummies of the input pair and the NMOS latch pair} 160 300 0 0 0.3 0.3 {}
N 960 370 960 340 {lab=VDD}
N 920 400 880 400 {lab=SAE}
N 960 430 960 460 {lab=P}
N 960 400 1000 400 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 400 0 0 {name=MRP
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 960 340 3 0 {name=l113 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l114 lab=SAE}
C {lab_pin.sym} 960 460 1 0 {name=l115 lab=P}
C {lab_pin.sym} 1000 400 0 1 {name=l116 lab=VDD}
N 1200 370 1200 340 {lab=VDD}
N 1160 400 1120 400 {lab=SAE}
N 1200 430 1200 460 {lab=Q}
N 1200 400 1240 400 {lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 400 0 0 {name=MRQ
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1200 340 3 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1120 400 0 0 {name=l118 lab=SAE}
C {lab_pin.sym} 1200 460 1 0 {name=l119 lab=Q}
C {lab_pin.sym} 1240 400 0 1 {name=l120 lab=VDD}
T {Resets of P and Q} 880 300 0 0 0.3 0.3 {}
