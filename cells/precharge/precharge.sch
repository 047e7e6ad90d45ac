v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge pair} 160 -380 0 0 0.4 0.4 {}
T {Equaliser} 340 -140 0 0 0.4 0.4 {}
N 60 -300 220 -300 {lab=VDD}
N 220 -300 580 -300 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 580 -300 580 -230 {lab=VDD}
N 220 -200 260 -200 {lab=VDD}
N 540 -200 580 -200 {lab=VDD}
N 140 -200 180 -200 {lab=PRE_B}
N 620 -200 660 -200 {lab=PRE_B}
N 340 -40 380 -40 {lab=PRE_B}
N 220 -170 220 -100 {lab=BL}
N 120 -100 220 -100 {lab=BL}
N 220 -100 420 -100 {lab=BL}
N 420 -100 420 -70 {lab=BL}
N 580 -170 580 -100 {lab=BLB}
N 580 -100 680 -100 {lab=BLB}
N 580 -100 580 20 {lab=BLB}
N 420 -10 420 20 {lab=BLB}
N 420 20 580 20 {lab=BLB}
N 420 -40 460 -40 {lab=VDD}
C {iopin.sym} 120 -100 0 1 {name=p1 lab=BL}
C {iopin.sym} 680 -100 0 0 {name=p2 lab=BLB}
C {ipin.sym} 140 -200 0 0 {name=p3 lab=PRE_B}
C {iopin.sym} 60 -300 0 1 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP1
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 1 {name=MP2
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -40 0 0 {name=MEQ
L=0.35
W=1.68
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 540 -200 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 660 -200 0 1 {name=l3 lab=PRE_B}
C {lab_pin.sym} 340 -40 0 0 {name=l4 lab=PRE_B}
C {lab_pin.sym} 460 -40 0 1 {name=l5 lab=VDD}
