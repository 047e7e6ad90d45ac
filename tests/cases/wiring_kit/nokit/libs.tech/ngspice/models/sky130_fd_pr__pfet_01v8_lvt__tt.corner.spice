* PMOS with cjs as an expression
.model sky130_fd_pr__pfet_01v8_lvt__model.0 pmos
+ level = 54.0
+ cjs = {0.00077*junction_mult}
+ cjsws = 9.1602368e-11
