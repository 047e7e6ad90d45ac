* StrongARM latch sense amplifier, topology candidate
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
* input pair and footer
XMIN1 P BL TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=4 mult=1
XMIN2 Q BLB TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=4 mult=1
XMFT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 mult=1
* latch
XMNL1 XL XR P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=4 mult=1
XMNL2 XR XL Q VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=4 mult=1
XMPL1 XL XR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4 mult=1
XMPL2 XR XL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4 mult=1
* reset switches
XMRS1 XL SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=2 mult=1
XMRS2 XR SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=2 mult=1
XMRS3 P SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=2 mult=1
XMRS4 Q SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=2 mult=1
* output inverters
XMB1N OUT XL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 mult=1
XMB1P OUT XL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 mult=1
XMB2N OUTB XR VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 mult=1
XMB2P OUTB XR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 mult=1
.ends
