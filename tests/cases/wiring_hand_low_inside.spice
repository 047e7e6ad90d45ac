* Net A of the stand-in layout at 1/1.49 of its hand figure of 2.34415 fF
.subckt wiring_case VSS
C0 a VSS 1.5733f
.ends
