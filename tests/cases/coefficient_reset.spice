VG g 0 0.7
VD d 0 0.6
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
.control
set numdgt=10
setseed 5
reset
op
let current = -i(vd)
print current
destroy all
setseed 5
reset
op
let current = -i(vd)
print current
destroy all
setseed 6
reset
op
let current = -i(vd)
print current
destroy all
.endc
.end
