# Split n pair in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_nsplit
set pair [tmc::pair example_nsplit_row -form full -type n -w 0.6 -l 0.2 -gates {GA GB} -drains {DA DB} \
    -source {SA SB} -off VSS -split 1 -at {0 0}]
set ring [tmc::guard_ring example_nsplit_ring -type p -around [dict get $pair bbox] -net VSS]

# Tie the dummies' gate track to the ring
example::tie $pair gate VSS $ring

# Label the ports
set index 0
foreach net {GA GB DA DB SA SB} {
    example::pin $pair $net met2 [incr index]
}
example::pin $ring VSS met1 [incr index]

example::save example_nsplit
