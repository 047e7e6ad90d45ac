* NMOS without cjsws
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ level = 54.0
* capacitance parameters
+ cjs = 0.0012094836
+ cjswgs = 1.795291232e-10
