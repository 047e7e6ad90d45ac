* Select kick of the column mux
* Every line is precharged to VDD by an ideal switch and left floating, the
* column lines with 100 fF each and the amplifier's side with 10 fF each. The
* select then moves from column 0 to column 1 in 50 ps, and the change of
* each pair's split over that move is printed. Joined in full symmetry, the
* two lines of a pair would move alike.

XDUT bl0 blb0 bl1 blb1 bl blb sel sel_b vdd 0 column_mux
VDD vdd 0 {vdd}
VSEL sel 0 PWL(0 0 2n 0 2.05n {vdd})
VSEL_B sel_b 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
VPRE pre 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
.model precharge_switch sw vt=0.5 vh=0 ron=1 roff=1e15
S0 bl0 vdd pre 0 precharge_switch
S1 blb0 vdd pre 0 precharge_switch
S2 bl1 vdd pre 0 precharge_switch
S3 blb1 vdd pre 0 precharge_switch
S4 bl vdd pre 0 precharge_switch
S5 blb vdd pre 0 precharge_switch
C0 bl0 0 100f
C1 blb0 0 100f
C2 bl1 0 100f
C3 blb1 0 100f
C4 bl 0 10f
C5 blb 0 10f
.control
* Put the run on a 1 ps grid, so that index 1900 is 1.9 ns, before the select
* moves, and the last point is 3 ns
option interp
tran 1p 3n
let before = 1900
let after = length(time) - 1
let kick_col0_mv = 1000 * ((v(bl0)[after] - v(blb0)[after]) - (v(bl0)[before] - v(blb0)[before]))
let kick_col1_mv = 1000 * ((v(bl1)[after] - v(blb1)[after]) - (v(bl1)[before] - v(blb1)[before]))
let kick_amp_mv = 1000 * ((v(bl)[after] - v(blb)[after]) - (v(bl)[before] - v(blb)[before]))
let common_col1_mv = 1000 * ((v(bl1)[after] + v(blb1)[after]) - (v(bl1)[before] + v(blb1)[before])) / 2
print kick_col0_mv
print kick_col1_mv
print kick_amp_mv
print common_col1_mv
.endc
.end
