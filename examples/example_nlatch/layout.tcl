# Cross-coupled n pair in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_nlatch
set latch [tmc::pair example_nlatch_row -form full -type n -w 0.5 -l 0.15 -gates {OUTB OUT} \
    -drains {OUT OUTB} -source VSS -off VSS -at {0 0}]
set ring [tmc::guard_ring example_nlatch_ring -type p -around [dict get $latch bbox] -net VSS]

# Tie the source track to the ring
example::tie $latch sd VSS $ring

# Label the ports
example::pin $latch OUT met2 1
example::pin $latch OUTB met2 2
example::pin $ring VSS met1 3

example::save example_nlatch
