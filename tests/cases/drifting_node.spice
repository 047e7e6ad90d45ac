* Sense amplifier stand-in with a drifting tail node
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
* input pair drains held at VDD
RP P VDD 10k
RQ Q VDD 10k

* outputs high on the side of the higher input while SAE is high
BX X VSS V = V(SAE,VSS) * u(V(BL,BLB))
BXB XB VSS V = V(SAE,VSS) * u(V(BLB,BL))
BOUT OUT VSS V = V(X,VSS)
BOUTB OUTB VSS V = V(XB,VSS)

* tail charged from VDD while SAE is high
* The 100 kohm switch and 1 pF give a 100 ns time constant, so each 1.5 ns
* pulse adds about 17 mV, far more than the 1 Gohm leak takes back in a cycle.
STAIL VDD TAIL SAE VSS tail_switch
CTAIL TAIL VSS 1p
RTAIL TAIL VSS 1G
.model tail_switch sw vt=0.6 vh=0 ron=100k roff=1e12
.ends
