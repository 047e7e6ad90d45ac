* Sense amplifier stand-in that remembers its last decision
* The decision is taken on V(BL) - V(BLB) - 1 mV + 150 mV times the sign of the
* previous decision, so a read of -100 mV right after one of +100 mV returns
* the old data.
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
* outputs, decided at once while SAE is high
BOUT OUT VSS V = V(SAE,VSS) * u(V(BL,BLB) - 0.001 + 0.15 * V(MEM,VSS))
BOUTB OUTB VSS V = V(SAE,VSS) * u(-V(BL,BLB) + 0.001 - 0.15 * V(MEM,VSS))

* memory of the last decision, +1 or -1, held while SAE is low
BSIGN SIGN VSS V = u(V(OUT,OUTB)) - u(V(OUTB,OUT))
SMEM SIGN MEM SAE VSS memory_switch
CMEM MEM VSS 10f
RMEM MEM VSS 1G
.model memory_switch sw vt=0.6 vh=0 ron=1k roff=1e12
.ends
