* Net A of the stand-in layout at 1.51 times its hand figure of 2.34415 fF
.subckt wiring_case VSS
C0 a VSS 3.5397f
.ends
