* Path balance of the column mux
* Column 0 is selected. Each line is held by its own source, so a difference
* between the BL and BLB path currents or the capacitances seen at BL and
* BLB comes from the drawing.

XDUT bl0 blb0 bl1 blb1 bl blb sel sel_b vdd 0 column_mux

VDD vdd 0 {vdd}
VSEL sel 0 0
VSEL_B sel_b 0 {vdd}
VBL0 bl0 0 {vdd}
VBLB0 blb0 0 {vdd}
VBL1 bl1 0 {vdd}
VBLB1 blb1 0 {vdd}
VBL bl 0 dc {vdd - 0.1} ac 1
VBLB blb 0 dc {vdd - 0.1} ac 0

.control
op
let current_a = i(vbl)
let current_b = i(vblb)
let path_ua = 1e6 * (current_a + current_b) / 2
let path_balance_pct = 100 * (current_a - current_b) / ((current_a + current_b) / 2)
print path_ua
print path_balance_pct
setplot const
ac lin 1 1meg 1meg
let cap_a_ff = 1e15 * imag(-i(vbl)) / (2 * pi * 1e6)
set cap_a_s = "$&cap_a_ff"
alter @vbl[acmag] = 0
alter @vblb[acmag] = 1
ac lin 1 1meg 1meg
let cap_b_ff = 1e15 * imag(-i(vblb)) / (2 * pi * 1e6)
let node_cap_ff = ($cap_a_s + cap_b_ff) / 2
let node_cap_diff_pct = 100 * ($cap_a_s - cap_b_ff) / node_cap_ff
print node_cap_ff
print node_cap_diff_pct
.endc
.end
