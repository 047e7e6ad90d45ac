* P pair split unit by unit in an n-tap ring
* Every unit is its own piece. The dummies of each piece lie wholly on that
* piece's source, so both sources carry the same diffusions and dummies.
.subckt example_psplit GA GB DA DB SA SB VDD
XA DA GA SA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4
XB DB GB SB VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4
.ends
