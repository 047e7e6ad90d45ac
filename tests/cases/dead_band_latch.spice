* Sense amplifier stand-in with a 2.1 mV offset that can't decide within
* 0.3 mV of it
* Both outputs stay low in that band, so a ramp with 0.25 mV steps has
* undecided clocks next to its crossing.
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
BOUT OUT VSS V = V(SAE,VSS) * u(V(BL,BLB) - 0.0021 - 0.0003)
BOUTB OUTB VSS V = V(SAE,VSS) * u(-V(BL,BLB) + 0.0021 - 0.0003)
.ends
