* Sense amplifier stand-in with a 260 mV offset, past the +-250 mV range of
* the offset benches
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
BOUT OUT VSS V = V(SAE,VSS) * u(V(BL,BLB) - 0.26)
BOUTB OUTB VSS V = V(SAE,VSS) * u(-V(BL,BLB) + 0.26)
.ends
