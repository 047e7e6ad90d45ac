* Sense amplifier whose latch can never resolve: the cross-coupled gates are tied off,
* so both latch nodes rise together and both outputs end high
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
XMIN1 DI BL TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=4 mult=1
XMIN2 DIB BLB TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=4 mult=1
XMFT1 TAIL1 SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1
XMPR1 DI SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1
XMPR2 DIB SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1
XMPD1 NX DI VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4 mult=1
XMPD2 NXB DIB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4 mult=1
XMPL1 X VSS NX VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4 mult=1
XMPL2 XB VSS NXB VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4 mult=1
XMNL1 X VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=4 mult=1
XMNL2 XB VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=4 mult=1
XMRS1 X SAEB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1
XMRS2 XB SAEB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1
XMSN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1
XMSP SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1
XMB1N XN X VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 mult=1
XMB1P XN X VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1
XMB2N OUT XN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1
XMB2P OUT XN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 mult=1
XMB3N XBN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 mult=1
XMB3P XBN XB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 mult=1
XMB4N OUTB XBN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1
XMB4P OUTB XBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 mult=1
.ends
