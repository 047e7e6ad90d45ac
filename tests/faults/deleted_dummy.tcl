# Deliberate test bug: deleted_dummy
# Removes the left end dummy of the input pair from the built layout
# (build/layout/sa_input.mag) of a copy of the project, which the layout check
# must report. signoff runs it in that copy only, never in the project itself.

source [file join [file dirname [info script]] mag_edit.tcl]

set path build/layout/sa_input.mag
set mag [mag::read $path]
set gates [lsort -integer -index 0 [mag::rects $mag nmoslvt]]
if {[llength $gates] != 10} {
    error "$path has [llength $gates] gates, not the 10 of DAABBBBAAD"
}

# Drop the dummy's gate and its outer diffusion with their contacts and wires.
# Everything of them lies left of the dummy's right gate edge, and the tracks
# run on past it. A via 1 there is replaced by metal 2, so that each track
# keeps its left end and the label on it.
set cut [lindex $gates 0 2]
puts "deleted_dummy: removing everything of sa_input left of x = $cut but the tracks"
foreach layer {ndiff ndiffc nmoslvt poly polycont locali viali metal1 via1} {
    set kept {}
    foreach rect [mag::rects $mag $layer] {
        if {[lindex $rect 2] > $cut} {
            lappend kept $rect
        } elseif {$layer eq "via1"} {
            set mag [mag::add $mag metal2 $rect]
        }
    }
    if {[dict exists $mag paint $layer]} {
        dict set mag paint $layer $kept
    }
}
mag::write $path $mag
puts "deleted_dummy: wrote $path with [llength [mag::rects $mag nmoslvt]] gates"
