* Sense amplifier stand-in that couples SAE into BL alone
* SAE reaches BL through 1 fF and nothing else loads the inputs, so SAE's
* rise lifts BL by VDD x 1 fF / (1 fF + the line) and its fall takes that back.
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
CKICK BL SAE 1f
ROUT OUT VSS 1meg
ROUTB OUTB VSS 1meg
RSUPPLY VDD VSS 1meg
.ends
