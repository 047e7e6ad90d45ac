v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -520 460 -520 {lab=bl}
N 660 -520 700 -520 {lab=blb}
N 420 -480 460 -480 {lab=pre_b}
N 560 -620 560 -580 {lab=vdd}
N 100 -260 100 -230 {lab=vdd}
N 100 -170 100 -140 {lab=0}
N 760 -260 760 -230 {lab=pre_b}
N 760 -170 760 -140 {lab=0}
N 100 0 100 30 {lab=write_bl}
N 100 90 100 120 {lab=0}
N 240 0 240 30 {lab=write_blb}
N 240 90 240 120 {lab=0}
N 380 0 380 30 {lab=we}
N 380 90 380 120 {lab=0}
N 640 0 640 30 {lab=bl}
N 640 90 640 120 {lab=write_bl}
N 560 60 600 60 {lab=we}
N 560 80 600 80 {lab=0}
N 840 0 840 30 {lab=blb}
N 840 90 840 120 {lab=write_blb}
N 760 60 800 60 {lab=we}
N 760 80 800 80 {lab=0}
C {cells/precharge/precharge.sym} 560 -500 0 0 {name=XDUT}
C {lab_pin.sym} 420 -520 0 0 {name=l1 lab=bl}
C {lab_pin.sym} 700 -520 0 1 {name=l2 lab=blb}
C {lab_pin.sym} 420 -480 0 0 {name=l3 lab=pre_b}
C {lab_pin.sym} 560 -620 0 1 {name=l4 lab=vdd}
C {vsource.sym} 100 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -260 0 1 {name=l5 lab=vdd}
C {gnd.sym} 100 -140 0 0 {name=l6 lab=0}
C {vsource.sym} 760 -200 0 0 {name=VPRE_B value="PWL(0 \{vdd\} \{t_delay - t_edge / 2\} \{vdd\} \{t_delay + t_edge / 2\} 0 \{t_delay + t_phase - t_edge / 2\} 0 \{t_delay + t_phase + t_edge / 2\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 760 -260 0 1 {name=l7 lab=pre_b}
C {gnd.sym} 760 -140 0 0 {name=l8 lab=0}
C {vsource.sym} 100 60 0 0 {name=VWRITE_BL value="\{vdd * (1 - pol) / 2\}" savecurrent=false}
C {lab_pin.sym} 100 0 0 1 {name=l9 lab=write_bl}
C {gnd.sym} 100 120 0 0 {name=l10 lab=0}
C {vsource.sym} 240 60 0 0 {name=VWRITE_BLB value="\{vdd * (1 + pol) / 2\}" savecurrent=false}
C {lab_pin.sym} 240 0 0 1 {name=l11 lab=write_blb}
C {gnd.sym} 240 120 0 0 {name=l12 lab=0}
C {vsource.sym} 380 60 0 0 {name=VWE value="PWL(0 \{vdd\} \{t_delay - 2 * t_edge\} \{vdd\} \{t_delay - t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} 380 0 0 1 {name=l13 lab=we}
C {gnd.sym} 380 120 0 0 {name=l14 lab=0}
C {switch_ngspice.sym} 640 60 0 0 {name=SWRITE_BL model=write_switch device_model=".model write_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 640 0 0 1 {name=l15 lab=bl}
C {lab_pin.sym} 640 120 0 1 {name=l16 lab=write_bl}
C {lab_pin.sym} 560 60 0 0 {name=l17 lab=we}
C {gnd.sym} 560 80 0 0 {name=l18 lab=0}
C {switch_ngspice.sym} 840 60 0 0 {name=SWRITE_BLB model=write_switch device_model=".model write_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 840 0 0 1 {name=l19 lab=blb}
C {lab_pin.sym} 840 120 0 1 {name=l20 lab=write_blb}
C {lab_pin.sym} 760 60 0 0 {name=l21 lab=we}
C {gnd.sym} 760 80 0 0 {name=l22 lab=0}
C {code_shown.sym} 860 -640 0 0 {name=CONTROL only_toplevel=false value=".param t_phase=2.73n
.include ../../benches/bitline_load.spice
.include ../../benches/control/timing.spice
.include ../../benches/control/precharge.spice
XLOAD bl blb vdd 0 bitline_pair"}
