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
N 760 -260 760 -230 {lab=sae}
N 760 -170 760 -140 {lab=0}
N 1020 -260 1020 -230 {lab=out}
N 1020 -170 1020 -140 {lab=0}
N 1200 -260 1200 -230 {lab=outb}
N 1200 -170 1200 -140 {lab=0}
N 100 0 100 30 {lab=pre_bl}
N 100 90 100 120 {lab=0}
N 240 0 240 30 {lab=pre_blb}
N 240 90 240 120 {lab=0}
N 380 0 380 30 {lab=pre}
N 380 90 380 120 {lab=0}
N 640 0 640 30 {lab=bl}
N 640 90 640 120 {lab=pre_bl}
N 560 60 600 60 {lab=pre}
N 560 80 600 80 {lab=0}
N 840 0 840 30 {lab=blb}
N 840 90 840 120 {lab=pre_blb}
N 760 60 800 60 {lab=pre}
N 760 80 800 80 {lab=0}
N 100 260 100 290 {lab=bl}
N 100 350 100 380 {lab=bl_load}
N 240 260 240 290 {lab=blb}
N 240 350 240 380 {lab=blb_load}
N 380 260 380 290 {lab=bl}
N 380 350 380 380 {lab=0}
N 520 260 520 290 {lab=blb}
N 520 350 520 380 {lab=0}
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
C {vsource.sym} 760 -200 0 0 {name=VSAE value="PULSE(0 \{fire * vdd\} \{t_delay\} \{t_edge\} \{t_edge\} \{t_high - t_edge\} \{t_high + t_low\})" savecurrent=false}
C {lab_pin.sym} 760 -260 0 1 {name=l10 lab=sae}
C {gnd.sym} 760 -140 0 0 {name=l11 lab=0}
C {capa.sym} 1020 -200 0 0 {name=COUT m=1 value=5f}
C {lab_pin.sym} 1020 -260 0 1 {name=l12 lab=out}
C {gnd.sym} 1020 -140 0 0 {name=l13 lab=0}
C {capa.sym} 1200 -200 0 0 {name=COUTB m=1 value=5f}
C {lab_pin.sym} 1200 -260 0 1 {name=l14 lab=outb}
C {gnd.sym} 1200 -140 0 0 {name=l15 lab=0}
C {vsource.sym} 100 60 0 0 {name=VPRE_BL value="\{vdd - (abs(vd) - vd) / 2\}" savecurrent=false}
C {lab_pin.sym} 100 0 0 1 {name=l16 lab=pre_bl}
C {gnd.sym} 100 120 0 0 {name=l17 lab=0}
C {vsource.sym} 240 60 0 0 {name=VPRE_BLB value="\{vdd - (abs(vd) + vd) / 2\}" savecurrent=false}
C {lab_pin.sym} 240 0 0 1 {name=l18 lab=pre_blb}
C {gnd.sym} 240 120 0 0 {name=l19 lab=0}
C {vsource.sym} 380 60 0 0 {name=VPRE value="PWL(0 \{vdd\} \{t_release\} \{vdd\} \{t_release + t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} 380 0 0 1 {name=l20 lab=pre}
C {gnd.sym} 380 120 0 0 {name=l21 lab=0}
C {switch_ngspice.sym} 640 60 0 0 {name=SPRE_BL model=precharge_switch device_model=".model precharge_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 640 0 0 1 {name=l22 lab=bl}
C {lab_pin.sym} 640 120 0 1 {name=l23 lab=pre_bl}
C {lab_pin.sym} 560 60 0 0 {name=l24 lab=pre}
C {gnd.sym} 560 80 0 0 {name=l25 lab=0}
C {switch_ngspice.sym} 840 60 0 0 {name=SPRE_BLB model=precharge_switch device_model=".model precharge_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 840 0 0 1 {name=l26 lab=blb}
C {lab_pin.sym} 840 120 0 1 {name=l27 lab=pre_blb}
C {lab_pin.sym} 760 60 0 0 {name=l28 lab=pre}
C {gnd.sym} 760 80 0 0 {name=l29 lab=0}
C {vsource.sym} 100 320 0 0 {name=VLOAD_BL value=0 savecurrent=false}
C {lab_pin.sym} 100 260 0 1 {name=l30 lab=bl}
C {lab_pin.sym} 100 380 0 1 {name=l31 lab=bl_load}
C {vsource.sym} 240 320 0 0 {name=VLOAD_BLB value=0 savecurrent=false}
C {lab_pin.sym} 240 260 0 1 {name=l32 lab=blb}
C {lab_pin.sym} 240 380 0 1 {name=l33 lab=blb_load}
C {isource.sym} 380 320 0 0 {name=IDRAW_BL value="PULSE(0 \{i_draw\} \{t_draw\} \{t_edge\} \{t_edge\} \{t_draw_width\} 1)"}
C {lab_pin.sym} 380 260 0 1 {name=l34 lab=bl}
C {gnd.sym} 380 380 0 0 {name=l35 lab=0}
C {isource.sym} 520 320 0 0 {name=IDRAW_BLB value="PULSE(0 \{i_draw\} \{t_draw\} \{t_edge\} \{t_edge\} \{t_draw_width\} 1)"}
C {lab_pin.sym} 520 260 0 1 {name=l36 lab=blb}
C {gnd.sym} 520 380 0 0 {name=l37 lab=0}
C {code_shown.sym} 860 -640 0 0 {name=CONTROL only_toplevel=false value=".param vd=0.1 fire=1 i_draw=0
.include ../../benches/bitline_load.spice
.include ../../benches/control/timing.spice
.include ../../benches/control/kickback.spice
XLOAD bl_load blb_load vdd 0 bitline_pair"}
