# P pair split unit by unit in an n-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_psplit
set pair [tmc::pair example_psplit_row -form full -type p -w 0.42 -l 0.35 -gates {GA GB} -drains {DA DB} \
    -source {SA SB} -off {SA SB} -split 2 -at {0 0}]
set ring [tmc::guard_ring example_psplit_ring -type n -around [dict get $pair bbox] -net VDD]

# Label the ports
set index 0
foreach net {GA GB DA DB SA SB} {
    example::pin $pair $net met2 [incr index]
}
example::pin $ring VDD met1 [incr index]

example::save example_psplit
