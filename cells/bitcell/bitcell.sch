v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Access} 100 -300 0 0 0.4 0.4 {}
T {Cross-coupled inverters} 420 -360 0 0 0.4 0.4 {}
T {Access} 860 -300 0 0 0.4 0.4 {}
N 420 -300 420 -270 {lab=VDD}
N 420 -240 460 -240 {lab=VDD}
N 420 -210 420 -130 {lab=Q}
N 420 -170 500 -170 {lab=Q}
N 420 -70 420 -40 {lab=VSS}
N 420 -100 460 -100 {lab=VSS}
N 380 -240 380 -100 {lab=QB}
N 340 -170 380 -170 {lab=QB}
N 680 -300 680 -270 {lab=VDD}
N 640 -240 680 -240 {lab=VDD}
N 680 -210 680 -130 {lab=QB}
N 600 -170 680 -170 {lab=QB}
N 680 -70 680 -40 {lab=VSS}
N 640 -100 680 -100 {lab=VSS}
N 720 -240 720 -100 {lab=Q}
N 720 -170 760 -170 {lab=Q}
N 180 -230 180 -200 {lab=BL}
N 180 -140 180 -110 {lab=Q}
N 110 -170 140 -170 {lab=WL}
N 180 -170 220 -170 {lab=VSS}
N 920 -230 920 -200 {lab=BLB}
N 920 -140 920 -110 {lab=QB}
N 960 -170 990 -170 {lab=WL}
N 880 -170 920 -170 {lab=VSS}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=BL}
C {iopin.sym} 40 -370 0 1 {name=p2 lab=BLB}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=WL}
C {iopin.sym} 40 -310 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 -280 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MUP_Q
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MDOWN_Q
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 1 {name=MUP_QB
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 1 {name=MDOWN_QB
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 -170 0 0 {name=MACCESS_BL
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 940 -170 0 1 {name=MACCESS_BLB
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -300 3 0 {name=l1 lab=VDD}
C {lab_pin.sym} 460 -240 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 500 -170 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 420 -40 1 0 {name=l4 lab=VSS}
C {lab_pin.sym} 460 -100 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 340 -170 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 680 -300 3 0 {name=l7 lab=VDD}
C {lab_pin.sym} 640 -240 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 600 -170 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 680 -40 1 0 {name=l10 lab=VSS}
C {lab_pin.sym} 640 -100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 760 -170 0 1 {name=l12 lab=Q}
C {lab_pin.sym} 180 -230 3 0 {name=l13 lab=BL}
C {lab_pin.sym} 180 -110 1 0 {name=l14 lab=Q}
C {lab_pin.sym} 110 -170 0 0 {name=l15 lab=WL}
C {lab_pin.sym} 220 -170 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 920 -230 3 0 {name=l17 lab=BLB}
C {lab_pin.sym} 920 -110 1 0 {name=l18 lab=QB}
C {lab_pin.sym} 990 -170 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 880 -170 0 0 {name=l20 lab=VSS}
