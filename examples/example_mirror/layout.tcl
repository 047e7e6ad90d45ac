# Diode-connected n mirror of ratio 1:2 in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_mirror
set mirror [tmc::mirror example_mirror_row -type n -w 1.0 -l 0.5 -ratio 2 -gate IREF \
    -drains {IREF IOUT} -source VSS -at {0 0}]
set ring [tmc::guard_ring example_mirror_ring -type p -around [dict get $mirror bbox] -net VSS]

# Tie the source track to the ring
example::tie $mirror sd VSS $ring

# Label the ports
example::pin $mirror IREF met2 1
example::pin $mirror IOUT met2 2
example::pin $ring VSS met1 3

example::save example_mirror
