v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 460 -540 420 -540 {lab=din}
N 460 -500 420 -500 {lab=din_b}
N 460 -460 420 -460 {lab=we}
N 660 -520 700 -520 {lab=bl}
N 660 -480 700 -480 {lab=blb}
N 560 -400 560 -360 {lab=0}
N 100 -230 100 -260 {lab=vdd}
N 100 -170 100 -140 {lab=0}
N 280 -230 280 -260 {lab=din}
N 280 -170 280 -140 {lab=0}
N 460 -230 460 -260 {lab=din_b}
N 460 -170 460 -140 {lab=0}
N 640 -230 640 -260 {lab=we}
N 640 -170 640 -140 {lab=0}
N 820 -230 820 -260 {lab=pre}
N 820 -170 820 -140 {lab=0}
N 140 30 140 0 {lab=bl_col}
N 100 60 60 60 {lab=vdd}
N 140 90 140 120 {lab=bl}
N 140 60 200 60 {lab=0}
N 360 30 360 0 {lab=bl_col}
N 320 60 280 60 {lab=0}
N 360 90 360 120 {lab=bl}
N 360 60 420 60 {lab=vdd}
N 580 30 580 0 {lab=blb_col}
N 540 60 500 60 {lab=vdd}
N 580 90 580 120 {lab=blb}
N 580 60 640 60 {lab=0}
N 800 30 800 0 {lab=blb_col}
N 760 60 720 60 {lab=0}
N 800 90 800 120 {lab=blb}
N 800 60 860 60 {lab=vdd}
N 1100 30 1100 0 {lab=bl_col}
N 1100 90 1100 120 {lab=vdd}
N 1060 60 1020 60 {lab=pre}
N 1060 80 1040 80 {lab=0}
N 1300 30 1300 0 {lab=blb_col}
N 1300 90 1300 120 {lab=vdd}
N 1260 60 1220 60 {lab=pre}
N 1260 80 1240 80 {lab=0}
C {cells/write_driver/write_driver.sym} 560 -500 0 0 {name=XDUT}
C {lab_pin.sym} 420 -540 0 0 {name=l1 lab=din}
C {lab_pin.sym} 420 -500 0 0 {name=l2 lab=din_b}
C {lab_pin.sym} 420 -460 0 0 {name=l3 lab=we}
C {lab_pin.sym} 700 -520 0 1 {name=l4 lab=bl}
C {lab_pin.sym} 700 -480 0 1 {name=l5 lab=blb}
C {gnd.sym} 560 -360 0 0 {name=l6 lab=0}
C {vsource.sym} 100 -200 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -260 0 1 {name=l7 lab=vdd}
C {gnd.sym} 100 -140 0 0 {name=l8 lab=0}
C {vsource.sym} 280 -200 0 0 {name=VDIN value="\{din * vdd\}" savecurrent=false}
C {lab_pin.sym} 280 -260 0 1 {name=l9 lab=din}
C {gnd.sym} 280 -140 0 0 {name=l10 lab=0}
C {vsource.sym} 460 -200 0 0 {name=VDIN_B value="\{(1 - din) * vdd\}" savecurrent=false}
C {lab_pin.sym} 460 -260 0 1 {name=l11 lab=din_b}
C {gnd.sym} 460 -140 0 0 {name=l12 lab=0}
C {vsource.sym} 640 -200 0 0 {name=VWE value="PULSE(0 \{vdd\} \{t_delay\} \{t_edge\} \{t_edge\} \{t_write\} \{2 * t_write\})" savecurrent=false}
C {lab_pin.sym} 640 -260 0 1 {name=l13 lab=we}
C {gnd.sym} 640 -140 0 0 {name=l14 lab=0}
C {vsource.sym} 820 -200 0 0 {name=VPRE value="PWL(0 \{vdd\} \{t_release\} \{vdd\} \{t_release + t_edge\} 0)" savecurrent=false}
C {lab_pin.sym} 820 -260 0 1 {name=l15 lab=pre}
C {gnd.sym} 820 -140 0 0 {name=l16 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 60 0 0 {name=TN_BL
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 140 0 0 1 {name=l17 lab=bl_col}
C {lab_pin.sym} 60 60 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 140 120 0 1 {name=l19 lab=bl}
C {gnd.sym} 200 60 0 0 {name=l20 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 60 0 0 {name=TP_BL
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 360 0 0 1 {name=l21 lab=bl_col}
C {gnd.sym} 280 60 0 0 {name=l22 lab=0}
C {lab_pin.sym} 360 120 0 1 {name=l23 lab=bl}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 60 0 0 {name=TN_BLB
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 0 0 1 {name=l25 lab=blb_col}
C {lab_pin.sym} 500 60 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l27 lab=blb}
C {gnd.sym} 640 60 0 0 {name=l28 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 60 0 0 {name=TP_BLB
L=0.35
W=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 0 0 1 {name=l29 lab=blb_col}
C {gnd.sym} 720 60 0 0 {name=l30 lab=0}
C {lab_pin.sym} 800 120 0 1 {name=l31 lab=blb}
C {lab_pin.sym} 860 60 0 1 {name=l32 lab=vdd}
C {switch_ngspice.sym} 1100 60 0 0 {name=SPRE_BL model=precharge_switch device_model=".model precharge_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 1100 0 0 1 {name=l33 lab=bl_col}
C {lab_pin.sym} 1100 120 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 60 0 0 {name=l35 lab=pre}
C {gnd.sym} 1040 80 0 0 {name=l36 lab=0}
C {switch_ngspice.sym} 1300 60 0 0 {name=SPRE_BLB model=precharge_switch device_model=".model precharge_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {lab_pin.sym} 1300 0 0 1 {name=l37 lab=blb_col}
C {lab_pin.sym} 1300 120 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 60 0 0 {name=l39 lab=pre}
C {gnd.sym} 1240 80 0 0 {name=l40 lab=0}
C {code_shown.sym} 900 -640 0 0 {name=CONTROL only_toplevel=false value=".param din=1
.include ../../benches/bitline_load.spice
.include ../../benches/control/timing.spice
.include ../../benches/control/write.spice
XLOAD bl_col blb_col vdd 0 bitline_pair"}
