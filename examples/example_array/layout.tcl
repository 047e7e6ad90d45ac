# Common-centroid 2 x 4 array of two n devices in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_array
set array [tmc::unit_array example_array_units -type n -w 0.84 -l 0.15 -map {ABBA BAAB} \
    -gates {A GA B GB} -drains {A DA B DB} -source S -off VSS -at {0 0}]
set ring [tmc::guard_ring example_array_ring -type p -around [dict get $array bbox] -net VSS]

# Tie the dummies' gate track to the ring
example::tie $array gate VSS $ring

# Label the ports on the array's metal 3 columns
set index 0
foreach net {GA GB DA DB S} {
    example::pin $array $net met3 [incr index]
}
example::pin $ring VSS met1 [incr index]

example::save example_array

# Save the row cells as well, since example::save writes only the children of the top cell
set root [pwd]
cd [file join $root build layout]
writeall force {*}[cellname list children example_array_units]
cd $root
