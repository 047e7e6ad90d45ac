* Sense amplifier stand-in with a -6 mV offset whose trip point moves away
* from its last decision
* The decision is taken on V(BL) - V(BLB) + 6 mV - 3 mV times the sign of the
* previous decision, so the trip point is -3 mV after a + decision and -9 mV
* after a - decision.
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
* outputs, decided at once while SAE is high
BOUT OUT VSS V = V(SAE,VSS) * u(V(BL,BLB) + 0.006 - 0.003 * V(HELD,VSS))
BOUTB OUTB VSS V = V(SAE,VSS) * u(-V(BL,BLB) - 0.006 + 0.003 * V(HELD,VSS))

* sign of the decision, taken while SAE is high and handed on while it is low
* The two switches are never on together (SAE above 0.9 V and below 0.3 V),
* so the threshold stays fixed during a decision and the outputs can't
* oscillate. A buffered copy feeds the held node, so that the two
* capacitors don't share their charge.
BSIGN SIGN VSS V = u(V(OUT,OUTB)) - u(V(OUTB,OUT))
STAKE SIGN TAKEN SAE VSS memory_switch
CTAKEN TAKEN VSS 10f
RTAKEN TAKEN VSS 1G
BCOPY COPY VSS V = V(TAKEN,VSS)
SHOLD COPY HELD VDD SAE memory_switch
CHELD HELD VSS 10f
RHELD HELD VSS 1G
.model memory_switch sw vt=0.9 vh=0 ron=1k roff=1e12
.ends
