# Compact cross-coupled n pair split unit by unit in a p-tap ring

source [file join [pwd] examples example.tcl]

example::begin example_compact_split
set latch [tmc::pair example_compact_split_row -type n -w 0.5 -l 0.15 -gates {XB X} -drains {X XB} \
    -source {P Q} -off VSS -split 2 -at {0 0}]
set ring [tmc::guard_ring example_compact_split_ring -type p -around [dict get $latch bbox] -net VSS]

# Tie the dummies' gate pads to the ring, the end pads sideways and the
# inner ones upwards
tmc::tie_dummies $ring $latch VSS

# Cross-couple the drains and gates on metal 2 beside the axis
lassign [tmc::centre [dict get $latch bbox]] axis
tmc::riser met2 $axis [list met1 [tmc::bar $latch sd X]] [list met1 [tmc::bar $latch gate X]]
tmc::riser met2 [expr {$axis - 0.45}] [list met1 [tmc::bar $latch sd XB]] [list met1 [tmc::bar $latch gate XB]]

# Join the outer sources over the row on metal 3 and the inner ones in metal 1,
# and label the ports
example::split_ports $latch $ring sd

example::save example_compact_split
