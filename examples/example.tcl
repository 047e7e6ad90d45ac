# Shared steps of the example cells

package require tyrmatchcells

namespace eval example {}

# Start a new top cell
proc example::begin {name} {
    drc off
    cellname create $name
    load $name -silent
    puts "example: drawing $name"
}

# Paint a rectangle in micrometres into the edit cell
proc example::rect {layer rect} {
    set units [lmap value $rect {tmc::du $value}]
    tmc::InternalUnits {
        box values {*}$units
        paint $layer
    }
}

# Label a net as a port of the top cell on its first terminal of the layer
proc example::pin {result net layer index} {
    set found [lsearch -inline -index 0 [dict get $result terms $net] $layer]
    if {$found eq ""} {
        error "[dict get $result cell] has no $layer terminal on $net"
    }
    set rect [lindex $found 1]
    example::rect $layer $rect
    label $net c $layer
    port make $index
}

# Tie the first track of a rail to the left side of its ring
# A metal 2 jog runs from the track's left end to a via stack on the ring's
# metal 1, so the rail's wires stay in the lane of the track.
proc example::tie {row side net ring} {
    set track [lsearch -inline -index 0 [dict get $row ${side}_tracks] $net]
    if {$track eq ""} {
        error "[dict get $row cell] has no $side track $net"
    }
    lassign [lindex $track 1] x0 y0 x1 y1
    lassign [lindex [dict get $ring ring] 2 1] rx0 - rx1 -
    set middle [expr {($y0 + $y1) / 2}]
    set stack [tmc::via_stack . -from met1 -to met2 \
        -box [list $rx0 [format %.3f [expr {$middle - 0.3}]] $rx1 [format %.3f [expr {$middle + 0.3}]]]]
    example::rect m2 [list $rx0 $y0 $x0 $y1]
    return $stack
}

# Join the sources of a compact split pair, the two outer pieces of P over the
# row on metal 3 and the two inner pieces of Q in metal 1, and label its
# ports: X and XB on their bars of the given side, P and Q on those wires and
# VSS on the ring's left side
proc example::split_ports {latch ring side} {
    set p_bar [tmc::bar $latch sd P 0]
    lassign [tmc::centre $p_bar] - y_p
    set p_wire [tmc::runner met3 $y_p [list met1 $p_bar] [list met1 [tmc::bar $latch sd P 1]]]
    set q_bar [tmc::bar $latch sd Q 1]
    set q_wire [tmc::reach met1 [tmc::bar $latch sd Q 0] [lindex $q_bar 0]]
    tmc::pin met1 X 1 [tmc::bar $latch $side X]
    tmc::pin met1 XB 2 [tmc::bar $latch $side XB]
    tmc::pin met3 P 3 $p_wire
    tmc::pin met1 Q 4 $q_wire
    tmc::pin met1 VSS 5 [lindex [dict get $ring ring] 2 1]
}

# Label the bars of a compact pair as ports, in the order given as side and
# net, then VSS on the ring's left side
proc example::pair_ports {pair ring bars} {
    set index 0
    foreach {side net} $bars {
        tmc::pin met1 $net [incr index] [tmc::bar $pair $side $net]
    }
    tmc::pin met1 VSS [incr index] [lindex [dict get $ring ring] 2 1]
}

# Save the cell with its subcells and write the GDS
proc example::save {name} {
    select clear
    set root [pwd]
    set layout_dir [file join $root build layout]
    set gds_dir [file join $root build gds]
    file mkdir $layout_dir $gds_dir
    load $name -silent
    cd $layout_dir
    writeall force $name {*}[cellname list children $name]
    cd $root
    gds write [file join $gds_dir $name.gds]
    puts "example: wrote [file join $gds_dir $name.gds]"
}
