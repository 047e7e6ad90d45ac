# Deliberate test bug: broken_ring
# Cuts the p-tap ring of the amplifier in its built layout
# (build/layout/sa_pring.mag) of a copy of the project, which the layout check
# must report. signoff runs it in that copy only, never in the project itself.

source [file join [file dirname [info script]] mag_edit.tcl]

set path build/layout/sa_pring.mag
set mag [mag::read $path]
set tap [concat [mag::rects $mag psubdiff] [mag::rects $mag psubdiffcont]]
if {[llength $tap] == 0} {
    error "$path has no p-tap"
}

# Clear a 0.4 um slot of every layer across the right side at mid-height. The
# window reaches a quarter of the ring's width in from its right edge, which
# holds only the right side of the band.
lassign [mag::bbox $tap] x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2}]
set window [list [expr {$x1 - ($x1 - $x0) / 4}] [expr {$middle - 40}] [expr {$x1 + 1}] [expr {$middle + 40}]]
puts "broken_ring: cutting sa_pring across {$window}"
set mag [mag::cut $mag [dict keys [dict get $mag paint]] $window]
mag::write $path $mag
puts "broken_ring: wrote $path"
