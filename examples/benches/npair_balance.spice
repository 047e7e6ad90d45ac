* Drain balance of the example n pair
* Both gates and both drains are held at the same voltages, so a difference
* between the drain currents or the drain capacitances of the extracted pair
* comes from the drawing.

XDUT ga gb da db s 0 example_npair

VGA ga 0 {0.6 * vdd}
VGB gb 0 {0.6 * vdd}
VDA da 0 dc {0.5 * vdd} ac 1
VDB db 0 dc {0.5 * vdd} ac 0
VS s 0 0

.control
* drain currents at equal bias
op
let current_a = -i(vda)
let current_b = -i(vdb)
let current_ua = 1e6 * (current_a + current_b) / 2
let balance_pct = 100 * (current_a - current_b) / ((current_a + current_b) / 2)
print current_ua
print balance_pct

* capacitance of each drain, driven alone at 1 MHz
setplot const
ac lin 1 1meg 1meg
let cap_a_ff = 1e15 * imag(-i(vda)) / (2 * pi * 1e6)
set cap_a_s = "$&cap_a_ff"
alter @vda[acmag] = 0
alter @vdb[acmag] = 1
ac lin 1 1meg 1meg
let cap_b_ff = 1e15 * imag(-i(vdb)) / (2 * pi * 1e6)
let drain_cap_ff = ($cap_a_s + cap_b_ff) / 2
let drain_cap_diff_pct = 100 * ($cap_a_s - cap_b_ff) / drain_cap_ff
print drain_cap_ff
print drain_cap_diff_pct
.endc
.end
