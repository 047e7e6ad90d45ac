v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -540 460 -540 {lab=bl}
N 420 -500 460 -500 {lab=blb}
N 420 -460 460 -460 {lab=sae}
N 660 -520 700 -520 {lab=out}
N 660 -480 700 -480 {lab=outb}
N 560 -640 560 -600 {lab=vdd}
N 560 -400 560 -360 {lab=0}
N 100 -260 100 -230 {lab=vdd}
N 100 -170 100 -140 {lab=0}
N 320 -260 320 -230 {lab=bl}
N 320 -170 320 -140 {lab=0}
N 540 -260 540 -230 {lab=blb}
N 540 -170 540 -140 {lab=0}
N 760 -260 760 -230 {lab=sae}
N 760 -170 760 -140 {lab=0}
N 1020 -260 1020 -230 {lab=out}
N 1020 -170 1020 -140 {lab=0}
N 1200 -260 1200 -230 {lab=outb}
N 1200 -170 1200 -140 {lab=0}
C {cells/sense_amp/sense_amp.sym} 560 -500 0 0 {name=XDUT}
C {lab_pin.sym} 420 -540 0 0 {name=l1 lab=bl}
C {lab_pin.sym} 420 -500 0 0 {name=l2 lab=blb}
C {lab_pin.sym} 420 -460 0 0 {name=l3 lab=sae}
C {lab_pin.sym} 700 -520 0 1 {name=l4 lab=out}
C {lab_pin.sym} 700 -480 0 1 {name=l5 lab=outb}
C {lab_pin.sym} 560 -640 0 1 {name=l6 lab=vdd}
C {gnd.sym} 560 -360 0 0 {name=l7 lab=0}
C {vsource.sym} 100 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -260 0 1 {name=l8 lab=vdd}
C {gnd.sym} 100 -140 0 0 {name=l9 lab=0}
C {vsource.sym} 320 -200 0 0 {name=VBL value="PWL(0 \{vdd-0.05+vd_a/2\} \{t_delay+t_high+t_edge\} \{vdd-0.05+vd_a/2\} \{t_delay+t_high+2*t_edge\} \{vdd-0.05+vd_b/2\})" savecurrent=false}
C {lab_pin.sym} 320 -260 0 1 {name=l10 lab=bl}
C {gnd.sym} 320 -140 0 0 {name=l11 lab=0}
C {vsource.sym} 540 -200 0 0 {name=VBLB value="PWL(0 \{vdd-0.05-vd_a/2\} \{t_delay+t_high+t_edge\} \{vdd-0.05-vd_a/2\} \{t_delay+t_high+2*t_edge\} \{vdd-0.05-vd_b/2\})" savecurrent=false}
C {lab_pin.sym} 540 -260 0 1 {name=l12 lab=blb}
C {gnd.sym} 540 -140 0 0 {name=l13 lab=0}
C {vsource.sym} 760 -200 0 0 {name=VSAE value="PWL(0 0 \{t_delay\} 0 \{t_delay+t_edge\} \{vdd\} \{t_delay+t_high\} \{vdd\} \{t_delay+t_high+t_edge\} 0 \{t_b\} 0 \{t_b+t_edge\} \{vdd\} \{t_b+t_second\} \{vdd\} \{t_b+t_second+t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} 760 -260 0 1 {name=l14 lab=sae}
C {gnd.sym} 760 -140 0 0 {name=l15 lab=0}
C {capa.sym} 1020 -200 0 0 {name=COUT m=1 value=5f}
C {lab_pin.sym} 1020 -260 0 1 {name=l16 lab=out}
C {gnd.sym} 1020 -140 0 0 {name=l17 lab=0}
C {capa.sym} 1200 -200 0 0 {name=COUTB m=1 value=5f}
C {lab_pin.sym} 1200 -260 0 1 {name=l18 lab=outb}
C {gnd.sym} 1200 -140 0 0 {name=l19 lab=0}
C {code_shown.sym} 860 -640 0 0 {name=CONTROL only_toplevel=false value=".param vd_a=0.1 vd_b=0
.include ../../benches/control/timing.spice
.param t_second=\{t_window + t_edge\} t_b=\{t_delay + t_high + t_low\}
.include ../../benches/control/offset_in_use.spice"}
