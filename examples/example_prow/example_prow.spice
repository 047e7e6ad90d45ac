* Broken p row in an n-tap ring
* Two pieces of two fingers, each with its drain in the middle and a dummy at
* each end. The dummies lie wholly on VDD.
.subckt example_prow PB QB X Y VDD
XP X PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 m=2
XQ Y QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 m=2
.ends
