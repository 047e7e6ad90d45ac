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
tmc::tie_dummies $ring $latch VSS

# Join the outer sources over the row on metal 3 and the inner ones in metal 1,
# and label the ports
example::split_ports $latch $ring gate

example::save example_joined_split
