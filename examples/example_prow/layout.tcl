# Broken p row in an n-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_prow
set row [tmc::row example_prow_row -form full -type p -w 0.6 -l 0.35 -pattern DPPD|DQQD \
    -gates {P PB Q QB D VDD} -sd {VDD VDD X VDD VDD VDD VDD Y VDD VDD} -at {0 0}]
set ring [tmc::guard_ring example_prow_ring -type n -around [dict get $row bbox] -net VDD]

# Tie the source track to the ring
example::tie $row sd VDD $ring

# Label the ports
example::pin $row PB met2 1
example::pin $row QB met2 2
example::pin $row X met2 3
example::pin $row Y met2 4
example::pin $ring VDD met1 5

example::save example_prow
