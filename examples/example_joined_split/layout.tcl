# Compact cross-coupled n pair split unit by unit, each node one bar, in a p-tap ring
# X is one bar above the row that joins the A drains and the B gates, and XB
# one bar below it that joins the B drains and the A gates, so the pair needs
# no cross-coupling wire. Every diffusion is contacted only at its bar.

source [file join [pwd] examples example.tcl]

example::begin example_joined_split
set latch [tmc::pair example_joined_split_row -type n -w 0.5 -l 0.15 -gates {XB X} -drains {X XB} \
    -source {P Q} -off VSS -split 2 -sdtracks {P Q} -below XB -join {X XB} -columns short -at {0 0}]
set ring [tmc::guard_ring example_joined_split_ring -type p -around [dict get $latch bbox] -net VSS]

# Tie the dummies' gate pads to the ring, the end pads sideways and the
# inner ones upwards, past the X bar below them
tmc::tie $ring [tmc::bar $latch gate VSS 0] left
tmc::tie $ring [tmc::bar $latch gate VSS end] right
foreach index {1 2 3} {
    tmc::tie $ring [tmc::bar $latch gate VSS $index] top
}

# Join the outer sources over the row on metal 3 and the inner ones in metal 1
set p_bar [tmc::bar $latch sd P 0]
lassign [tmc::centre $p_bar] - y_p
set p_wire [tmc::runner met3 $y_p [list met1 $p_bar] [list met1 [tmc::bar $latch sd P 1]]]
set q_bar [tmc::bar $latch sd Q 1]
set q_wire [tmc::reach met1 [tmc::bar $latch sd Q 0] [lindex $q_bar 0]]

# Label the ports
tmc::pin met1 X 1 [tmc::bar $latch gate X]
tmc::pin met1 XB 2 [tmc::bar $latch gate XB]
tmc::pin met3 P 3 $p_wire
tmc::pin met1 Q 4 $q_wire
tmc::pin met1 VSS 5 [lindex [dict get $ring ring] 2 1]

example::save example_joined_split
