* Bitline load of one column

* off-path cells on each line
* The off-path cells are the drawn bitcell (cells/bitcell) with the sizes and
* diffusions that Magic extracts from its layout. The access device is
* 0.42/0.15, the pull-down 0.64/0.15 and the pull-up 0.42/0.15 um, one finger
* each. The bitline diffusion of the access device is 0.1113 um2 with a
* perimeter of 1.37 um. The extraction shares the storage node's n diffusion
* equally between the access device and the pull-down.
* 127 cells stand for the other rows of a 128-row column.
.param bitline_cells=127

* wire capacitance
* Each access device loads its line with its drain junction and its
* gate-drain overlap, the word line being an AC ground. At the middle of the
* bench's swing (1.155 V) the kit's bin nshort_model.48 at tt gives
*   area       1.35e-3 F/m2 x 0.1113 um2 x (1 + 1.155/0.729)^-0.44  = 0.0989 fF
*   sidewall   3.674e-11 F/m x (1.37 - 0.42) um x (1 + 1.155/0.2)^-0.0009 = 0.0348 fF
*   gate edge  2.382e-10 F/m x 0.42 um x (1 + 1.155/0.9558)^-0.8   = 0.0531 fF
*   overlap    (cgdo 2.449e-10 + cf 1.41e-12) F/m x 0.42 um        = 0.1035 fF
* so 0.2903 fF a cell and 36.87 fF for 127 cells. The gate oxide (toxe
* 4.148 nm) adds nothing, since an off channel couples the gate to the bulk
* and not to the drain. The wire makes up the rest of the 100 fF line and
* does not scale with bitline_cells.
.param bitline_wire=63.1f

* Every off-path cell holds 0 on the BL side and 1 on the BLB side. Each
* BL access device then has the whole line voltage across it and leaks BL
* towards VSS, the worst case for a read in which BL must stay high.
* The inverter inputs are tied to the rails of that state instead of being
* cross-coupled, so the state needs no initial condition.
.subckt bitline_pair bl blb vdd vss

* BL side, storing 0
XACCESS_BL bl vss q vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 m={bitline_cells}
XDOWN_BL q vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 m={bitline_cells}
XUP_BL q vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 m={bitline_cells}

* BLB side, storing 1
XACCESS_BLB blb vss qb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 m={bitline_cells}
XDOWN_BLB qb vss vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 m={bitline_cells}
XUP_BLB qb vss vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 m={bitline_cells}

* wires
CWIRE_BL bl vss {bitline_wire}
CWIRE_BLB blb vss {bitline_wire}
.ends
