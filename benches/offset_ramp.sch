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
N 760 -170 760 -140 {lab=sae_prior}
N 760 -80 760 -50 {lab=sae_prior}
N 760 10 760 40 {lab=0}
N 100 -80 100 -50 {lab=vd}
N 100 10 100 40 {lab=0}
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
C {vsource_arith.sym} 320 -200 0 0 {name=EBL VOL="vdd - 0.05 + V(vd) / 2"}
C {lab_pin.sym} 320 -260 0 1 {name=l10 lab=bl}
C {gnd.sym} 320 -140 0 0 {name=l11 lab=0}
C {vsource_arith.sym} 540 -200 0 0 {name=EBLB VOL="vdd - 0.05 - V(vd) / 2"}
C {lab_pin.sym} 540 -260 0 1 {name=l12 lab=blb}
C {gnd.sym} 540 -140 0 0 {name=l13 lab=0}
C {vsource.sym} 760 -200 0 0 {name=VSAE value="PULSE(0 \{vdd\} \{t_delay + t_prior\} \{t_edge\} \{t_edge\} \{t_window\} \{t_pair\})" savecurrent=false}
C {lab_pin.sym} 760 -260 0 1 {name=l14 lab=sae}
C {lab_pin.sym} 760 -140 0 1 {name=l15 lab=sae_prior}
C {vsource.sym} 760 -20 0 0 {name=VPRIOR value="PULSE(0 \{vdd\} \{t_delay\} \{t_edge\} \{t_edge\} \{t_high\} \{t_pair\})" savecurrent=false}
C {lab_pin.sym} 760 -80 0 1 {name=l20 lab=sae_prior}
C {gnd.sym} 760 40 0 0 {name=l21 lab=0}
C {vsource_arith.sym} 100 -20 0 0 {name=EVD VOL="measuring() ? v_start + v_step * pair_index() : v_prior"}
C {lab_pin.sym} 100 -80 0 1 {name=l22 lab=vd}
C {gnd.sym} 100 40 0 0 {name=l23 lab=0}
C {capa.sym} 1020 -200 0 0 {name=COUT m=1 value=5f}
C {lab_pin.sym} 1020 -260 0 1 {name=l16 lab=out}
C {gnd.sym} 1020 -140 0 0 {name=l17 lab=0}
C {capa.sym} 1200 -200 0 0 {name=COUTB m=1 value=5f}
C {lab_pin.sym} 1200 -260 0 1 {name=l18 lab=outb}
C {gnd.sym} 1200 -140 0 0 {name=l19 lab=0}
C {code_shown.sym} 860 -640 0 0 {name=CONTROL only_toplevel=false value=".param v_start=0 v_step=0 v_prior=0.1
.include ../../benches/control/timing.spice
.param t_prior=\{2 * t_edge + t_high + t_low\} t_pair=\{t_prior + 2 * t_edge + t_window + t_low\}
.func pair_index() \{max(0, floor((time - t_delay + t_low / 2) / t_pair))\}
.func measuring() \{time - t_delay + t_low / 2 - t_pair * pair_index() >= t_prior\}
.include ../../benches/control/offset_ramp.spice"}
