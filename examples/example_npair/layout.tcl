# ABBA n pair in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_npair
set pair [tmc::pair example_npair_row -form full -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} \
    -source S -off VSS -at {0 0}]
set ring [tmc::guard_ring example_npair_ring -type p -around [dict get $pair bbox] -net VSS]

# Tie the dummies' gate track to the ring
example::tie $pair gate VSS $ring

# Label the ports
set index 0
foreach net {GA GB DA DB S} {
    example::pin $pair $net met2 [incr index]
}
example::pin $ring VSS met1 [incr index]

example::save example_npair
