v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage} 200 -420 0 0 0.4 0.4 {}
T {Latch} 1180 -420 0 0 0.4 0.4 {}
T {Enable inverter} 1940 -420 0 0 0.4 0.4 {}
T {Output buffers} 2540 -420 0 0 0.4 0.4 {}
N 60 -340 220 -340 {lab=VDD}
N 220 -340 560 -340 {lab=VDD}
N 560 -340 1100 -340 {lab=VDD}
N 1100 -340 1420 -340 {lab=VDD}
N 1420 -340 2040 -340 {lab=VDD}
N 2040 -340 2320 -340 {lab=VDD}
N 2320 -340 2600 -340 {lab=VDD}
N 2600 -340 2940 -340 {lab=VDD}
N 2940 -340 3220 -340 {lab=VDD}
N 60 60 390 60 {lab=VSS}
N 390 60 760 60 {lab=VSS}
N 760 60 1100 60 {lab=VSS}
N 1100 60 1420 60 {lab=VSS}
N 1420 60 1760 60 {lab=VSS}
N 1760 60 2040 60 {lab=VSS}
N 2040 60 2320 60 {lab=VSS}
N 2320 60 2600 60 {lab=VSS}
N 2600 60 2940 60 {lab=VSS}
N 2940 60 3220 60 {lab=VSS}
N 220 -340 220 -300 {lab=VDD}
N 560 -340 560 -300 {lab=VDD}
N 220 -240 220 -210 {lab=DI}
N 220 -210 220 -180 {lab=DI}
N 220 -210 260 -210 {lab=DI}
N 560 -240 560 -210 {lab=DIB}
N 560 -210 560 -180 {lab=DIB}
N 520 -210 560 -210 {lab=DIB}
N 220 -120 220 -90 {lab=TAIL1}
N 560 -120 560 -90 {lab=TAIL1}
N 220 -90 390 -90 {lab=TAIL1}
N 390 -90 560 -90 {lab=TAIL1}
N 390 -90 390 -50 {lab=TAIL1}
N 390 10 390 60 {lab=VSS}
N 150 -270 180 -270 {lab=SAE}
N 600 -270 630 -270 {lab=SAE}
N 120 -150 180 -150 {lab=BL}
N 600 -150 660 -150 {lab=BLB}
N 120 -20 350 -20 {lab=SAE}
N 220 -270 320 -270 {lab=VDD}
N 460 -270 560 -270 {lab=VDD}
N 220 -150 320 -150 {lab=VSS}
N 460 -150 560 -150 {lab=VSS}
N 390 -20 490 -20 {lab=VSS}
N 1100 -340 1100 -300 {lab=VDD}
N 1420 -340 1420 -300 {lab=VDD}
N 1100 -240 1100 -210 {lab=NX}
N 1100 -210 1100 -180 {lab=NX}
N 1060 -210 1100 -210 {lab=NX}
N 1420 -240 1420 -210 {lab=NXB}
N 1420 -210 1420 -180 {lab=NXB}
N 1420 -210 1460 -210 {lab=NXB}
N 1100 -120 1100 -100 {lab=X}
N 1100 -100 1100 -50 {lab=X}
N 1420 -120 1420 -70 {lab=XB}
N 1420 -70 1420 -50 {lab=XB}
N 760 -100 760 -50 {lab=X}
N 720 -100 760 -100 {lab=X}
N 760 -100 1100 -100 {lab=X}
N 1100 -100 1340 -100 {lab=X}
N 1180 -70 1420 -70 {lab=XB}
N 1420 -70 1760 -70 {lab=XB}
N 1760 -70 1760 -50 {lab=XB}
N 1760 -70 1800 -70 {lab=XB}
N 1140 -150 1180 -150 {lab=XB}
N 1180 -150 1180 -70 {lab=XB}
N 1180 -70 1180 -20 {lab=XB}
N 1140 -20 1180 -20 {lab=XB}
N 1340 -150 1380 -150 {lab=X}
N 1340 -150 1340 -100 {lab=X}
N 1340 -100 1340 -20 {lab=X}
N 1340 -20 1380 -20 {lab=X}
N 1100 10 1100 60 {lab=VSS}
N 1420 10 1420 60 {lab=VSS}
N 760 10 760 60 {lab=VSS}
N 1760 10 1760 60 {lab=VSS}
N 1030 -270 1060 -270 {lab=DI}
N 1460 -270 1490 -270 {lab=DIB}
N 690 -20 720 -20 {lab=SAEB}
N 1800 -20 1830 -20 {lab=SAEB}
N 1100 -270 1200 -270 {lab=VDD}
N 1320 -270 1420 -270 {lab=VDD}
N 1000 -150 1100 -150 {lab=VDD}
N 1420 -150 1520 -150 {lab=VDD}
N 1000 -20 1100 -20 {lab=VSS}
N 1420 -20 1520 -20 {lab=VSS}
N 760 -20 860 -20 {lab=VSS}
N 1660 -20 1760 -20 {lab=VSS}
N 2040 -340 2040 -260 {lab=VDD}
N 2040 -60 2040 60 {lab=VSS}
N 2040 -200 2040 -160 {lab=SAEB}
N 2040 -160 2040 -120 {lab=SAEB}
N 2040 -160 2100 -160 {lab=SAEB}
N 1980 -230 2000 -230 {lab=SAE}
N 1980 -230 1980 -160 {lab=SAE}
N 1980 -160 1980 -90 {lab=SAE}
N 1980 -90 2000 -90 {lab=SAE}
N 1940 -160 1980 -160 {lab=SAE}
N 2040 -230 2140 -230 {lab=VDD}
N 2040 -90 2140 -90 {lab=VSS}
N 2320 -340 2320 -260 {lab=VDD}
N 2320 -60 2320 60 {lab=VSS}
N 2320 -200 2320 -160 {lab=XN}
N 2320 -160 2320 -120 {lab=XN}
N 2320 -160 2440 -160 {lab=XN}
N 2440 -160 2540 -160 {lab=XN}
N 2260 -230 2280 -230 {lab=X}
N 2260 -230 2260 -160 {lab=X}
N 2260 -160 2260 -90 {lab=X}
N 2260 -90 2280 -90 {lab=X}
N 2220 -160 2260 -160 {lab=X}
N 2320 -230 2420 -230 {lab=VDD}
N 2320 -90 2420 -90 {lab=VSS}
N 2600 -340 2600 -260 {lab=VDD}
N 2600 -60 2600 60 {lab=VSS}
N 2600 -200 2600 -160 {lab=OUT}
N 2600 -160 2600 -120 {lab=OUT}
N 2600 -160 2660 -160 {lab=OUT}
N 2540 -230 2560 -230 {lab=XN}
N 2540 -230 2540 -160 {lab=XN}
N 2540 -160 2540 -90 {lab=XN}
N 2540 -90 2560 -90 {lab=XN}
N 2600 -230 2700 -230 {lab=VDD}
N 2600 -90 2700 -90 {lab=VSS}
N 2940 -340 2940 -260 {lab=VDD}
N 2940 -60 2940 60 {lab=VSS}
N 2940 -200 2940 -160 {lab=XBN}
N 2940 -160 2940 -120 {lab=XBN}
N 2940 -160 3060 -160 {lab=XBN}
N 3060 -160 3160 -160 {lab=XBN}
N 2880 -230 2900 -230 {lab=XB}
N 2880 -230 2880 -160 {lab=XB}
N 2880 -160 2880 -90 {lab=XB}
N 2880 -90 2900 -90 {lab=XB}
N 2840 -160 2880 -160 {lab=XB}
N 2940 -230 3040 -230 {lab=VDD}
N 2940 -90 3040 -90 {lab=VSS}
N 3220 -340 3220 -260 {lab=VDD}
N 3220 -60 3220 60 {lab=VSS}
N 3220 -200 3220 -160 {lab=OUTB}
N 3220 -160 3220 -120 {lab=OUTB}
N 3220 -160 3280 -160 {lab=OUTB}
N 3160 -230 3180 -230 {lab=XBN}
N 3160 -230 3160 -160 {lab=XBN}
N 3160 -160 3160 -90 {lab=XBN}
N 3160 -90 3180 -90 {lab=XBN}
N 3220 -230 3320 -230 {lab=VDD}
N 3220 -90 3320 -90 {lab=VSS}
C {ipin.sym} 120 -150 0 0 {name=p1 lab=BL}
C {ipin.sym} 660 -150 0 1 {name=p2 lab=BLB}
C {ipin.sym} 120 -20 0 0 {name=p3 lab=SAE}
C {opin.sym} 2660 -160 0 0 {name=p4 lab=OUT}
C {opin.sym} 3280 -160 0 0 {name=p5 lab=OUTB}
C {iopin.sym} 60 -340 0 1 {name=p6 lab=VDD}
C {iopin.sym} 60 60 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -270 0 0 {name=MPR1
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -270 0 1 {name=MPR2
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=MIN1
L=0.35
W=3.48
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -150 0 1 {name=MIN2
L=0.35
W=3.48
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 370 -20 0 0 {name=MFT1
L=0.2
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -210 0 1 {name=l1 lab=DI}
C {lab_pin.sym} 520 -210 0 0 {name=l2 lab=DIB}
C {lab_pin.sym} 390 -90 0 1 {name=l3 lab=TAIL1}
C {lab_pin.sym} 150 -270 0 0 {name=l4 lab=SAE}
C {lab_pin.sym} 630 -270 0 1 {name=l5 lab=SAE}
C {lab_pin.sym} 320 -270 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 460 -270 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 460 -150 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 490 -20 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -270 0 0 {name=MPD1
L=0.35
W=3.66
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -270 0 1 {name=MPD2
L=0.35
W=3.66
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -150 0 1 {name=MPL1
L=0.35
W=3.66
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=MPL2
L=0.35
W=3.66
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -20 0 1 {name=MNL1
L=0.15
W=3.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -20 0 0 {name=MNL2
L=0.15
W=3.5
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -20 0 0 {name=MRS1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -20 0 1 {name=MRS2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 -210 0 0 {name=l11 lab=NX}
C {lab_pin.sym} 1460 -210 0 1 {name=l12 lab=NXB}
C {lab_pin.sym} 720 -100 0 0 {name=l13 lab=X}
C {lab_pin.sym} 1800 -70 0 1 {name=l14 lab=XB}
C {lab_pin.sym} 1030 -270 0 0 {name=l15 lab=DI}
C {lab_pin.sym} 1490 -270 0 1 {name=l16 lab=DIB}
C {lab_pin.sym} 690 -20 0 0 {name=l17 lab=SAEB}
C {lab_pin.sym} 1830 -20 0 1 {name=l18 lab=SAEB}
C {lab_pin.sym} 1200 -270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1320 -270 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1000 -150 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1520 -150 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1000 -20 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 -20 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 860 -20 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1660 -20 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -230 0 0 {name=MSP
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -90 0 0 {name=MSN
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1940 -160 0 0 {name=l27 lab=SAE}
C {lab_pin.sym} 2100 -160 0 1 {name=l28 lab=SAEB}
C {lab_pin.sym} 2140 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2140 -90 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -230 0 0 {name=MB1P
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -90 0 0 {name=MB1N
L=0.15
W=1.26
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -160 0 0 {name=l31 lab=X}
C {lab_pin.sym} 2440 -160 0 1 {name=l32 lab=XN}
C {lab_pin.sym} 2420 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2420 -90 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -230 0 0 {name=MB2P
L=0.35
W=1.68
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -90 0 0 {name=MB2N
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2700 -230 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2700 -90 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 -230 0 0 {name=MB3P
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -90 0 0 {name=MB3N
L=0.15
W=1.26
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2840 -160 0 0 {name=l37 lab=XB}
C {lab_pin.sym} 3060 -160 0 1 {name=l38 lab=XBN}
C {lab_pin.sym} 3040 -230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 3040 -90 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -230 0 0 {name=MB4P
L=0.35
W=1.68
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -90 0 0 {name=MB4N
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 3320 -90 0 1 {name=l42 lab=VSS}
