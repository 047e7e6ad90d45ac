* Stand-in tt corner whose NMOS has no cjsws and whose PMOS gives cjs as an expression
.include "../models/sky130_fd_pr__nfet_01v8_lvt__tt.corner.spice"
.include "../models/sky130_fd_pr__pfet_01v8_lvt__tt.corner.spice"
