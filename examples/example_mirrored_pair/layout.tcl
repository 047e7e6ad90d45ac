# Compact ABBA n pair drawn as its own mirror image in a p-tap ring
# GA and DA lie above the middle of the strip, GB and DB below it at the same
# distances, and every diffusion is contacted only at its bar.

source [file join [pwd] examples example.tcl]

example::begin example_mirrored_pair
set pair [tmc::pair example_mirrored_pair_row -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} \
    -source S -off VSS -below GB -sdbottom DB -columns short -at {0 0}]
set ring [tmc::guard_ring example_mirrored_pair_ring -type p -around [dict get $pair bbox] -net VSS]

# Tie the dummies' gate pads to the ring and label the ports
tmc::tie_dummies $ring $pair VSS
example::pair_ports $pair $ring {gate GA gate GB sd DA sd DB sd S}

example::save example_mirrored_pair
