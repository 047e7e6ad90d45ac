* Bitline capacitance of one bitcell holding 0 on the BL side

VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBL bl 0 dc 1.155 ac 1
VBLB blb 0 {vdd}
X1 bl blb wl vdd vss bitcell
.nodeset v(x1.q)=0 v(x1.qb)={vdd}

.control
op
let q_v = v(x1.q)
let qb_v = v(x1.qb)
print q_v qb_v
ac lin 1 1meg 1meg
let bl_cell_ff = -1e15 * imag(i(vbl)) / (2 * pi * 1e6)
print bl_cell_ff
.endc
.end
