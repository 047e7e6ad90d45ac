# Compact ABBA n pair in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_compact_pair
set pair [tmc::pair example_compact_pair_row -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} \
    -source S -off VSS -at {0 0}]
set ring [tmc::guard_ring example_compact_pair_ring -type p -around [dict get $pair bbox] -net VSS]

# Tie the dummies' gate pads to the ring and label the ports
tmc::tie_dummies $ring $pair VSS
example::pair_ports $pair $ring {gate GA gate GB sd DA sd DB sd S}

example::save example_compact_pair
