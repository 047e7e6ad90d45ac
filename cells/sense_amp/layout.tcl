# Sense amplifier layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells sense_amp sizes.tcl]

proc size {entry key} {
    tmc::size_of $::sizes $entry $key
}

# Draw a row of one sizes entry
proc device {name entry args} {
    tmc::row $name -type [size $entry type] -w [size $entry w] -l [size $entry l] -columns short {*}$args
}

proc fingers {entry count} {
    if {[size $entry fingers] != $count} {
        error "$entry has [size $entry fingers] fingers, the layout draws $count"
    }
}

puts "layout: sense_amp"
drc off
foreach stale [glob -nocomplain -directory [file join $root build layout] sense_amp.mag sa_*.mag] {
    file delete $stale
}
cellname create sense_amp
load sense_amp -silent
foreach {entry count} {input 4 nlatch 4 footer 2 inverter_p 1 platch 1 reset 1 pq_reset 1 equaliser 1 keeper 1 inverter_n 1} {
    fingers $entry $count
}
set gap 0.3

# Draw the NMOS rows. Every diffusion is contacted only at its own bar. The
# input pair is its own mirror image: BL and P lie above the middle of the
# strip and BLB and Q below it, so that each drain couples alike to its gate.
# The NMOS latch pair is split at each unit, so that P and Q carry the same
# diffusions and dummies, and each latch node is one bar, X above the row and
# XB below it, with no cross-coupling wire.
puts "layout: drawing the rows"
set input [tmc::pair sa_input -type n -w [size input w] -l [size input l] -gates {BL BLB} \
    -drains {P Q} -source TAIL -off VSS -columns short -below BLB -sdbottom Q]
set nlatch [tmc::pair sa_nlatch -type n -w [size nlatch w] -l [size nlatch l] -gates {XB X} \
    -drains {X XB} -source {P Q} -off VSS -split 2 -sdtracks {P Q} -columns short -below XB -join {X XB}]
set footer [device sa_footer footer -pattern FF -gates {F SAE} -sd {VSS TAIL VSS} -sdtracks {TAIL VSS}]
set inv_x [device sa_inv_n_x inverter_n -pattern I -gates {I X} -sd {VSS OUT}]
set inv_xb [device sa_inv_n_xb inverter_n -pattern I -gates {I XB} -sd {OUTB VSS}]

# Draw the PMOS rows. The strip holds the resets, the PMOS latch and the
# equaliser, X R VDD A X E XB B VDD R XB, and the X gate of the latch sits
# two bars up so that the cross-coupling wires pass each other.
foreach entry {reset equaliser} {
    foreach key {type w l} {
        if {[size $entry $key] ne [size platch $key]} {
            error "$entry and platch differ in $key, so they cannot share a strip"
        }
    }
}
set strip [device sa_strip platch -pattern RAEBS -gates {R SAE A XB E SAE B X S SAE} \
    -sd {X VDD X XB VDD XB} -sdtracks {X XB VDD} -gatetracks {XB SAE X} -gatelevels {X 2}]
set keeper_x [device sa_keeper_x keeper -pattern K -gates {K OUT} -sd {X VDD}]
set keeper_xb [device sa_keeper_xb keeper -pattern K -gates {K OUTB} -sd {VDD XB}]
set buf_x [device sa_inv_p_x inverter_p -pattern I -gates {I X} -sd {OUT VDD}]
set buf_xb [device sa_inv_p_xb inverter_p -pattern I -gates {I XB} -sd {VDD OUTB}]
set reset_p [device sa_reset_p pq_reset -pattern R -gates {R SAE} -sd {VDD P}]
set reset_q [device sa_reset_q pq_reset -pattern R -gates {R SAE} -sd {Q VDD}]

# Stack the NMOS rows on the axis
puts "layout: placing the rows"
set footer [tmc::place $footer 0 0]
set input [tmc::place $input 0 [expr {[lindex [dict get $footer bbox] 3] + $gap}]]
lassign [dict get $input bbox] - y - top
set nlatch [tmc::place $nlatch 0 [expr {$top + $gap}]]

# Close the p-tap ring around them, symmetric about the axis
set pring [tmc::guard_ring sa_pring -type p -around [tmc::bounds [list $footer $input $nlatch] -axis] \
    -net VSS]

# Place the PMOS tiers above it in an n-tap ring: the strip between the two
# output inverters, the keepers over the strip
set bottom [expr {[lindex [dict get $pring bbox] 3] + [tmc::rule ptap_nwell_space] + [tmc::ring_margin n]}]
set strip [tmc::place $strip 0 $bottom]
set side [expr {[tmc::span_x [dict get $strip bbox]] / 2 + $gap}]
set buf_x [tmc::place $buf_x [expr {-$side - [tmc::span_x [dict get $buf_x bbox]] / 2}] $bottom]
set buf_xb [tmc::place $buf_xb [expr {$side + [tmc::span_x [dict get $buf_xb bbox]] / 2}] $bottom]
set tier [expr {[lindex [tmc::bounds [list $strip $buf_x $buf_xb]] 3] + $gap}]
set side [expr {([tmc::span_x [dict get $keeper_x bbox]] + $gap) / 2}]
set keeper_x [tmc::place $keeper_x [expr {-$side}] $tier]
set keeper_xb [tmc::place $keeper_xb $side $tier]

# Place the resets of P and Q over the PMOS inverters, beside the keepers
foreach var {reset_p reset_q} row_p [list $buf_x $buf_xb] {
    lassign [dict get $row_p bbox] x0 - x1 y1
    set $var [tmc::place [set $var] [expr {($x0 + $x1) / 2}] [expr {$y1 + $gap}]]
}
set nring [tmc::guard_ring sa_nring -type n -around \
    [tmc::bounds [list $strip $keeper_x $keeper_xb $buf_x $buf_xb $reset_p $reset_q] -axis] -net VDD]

# Place the NMOS output inverters outside the n-well beside the PMOS ones, with
# their gate bars at the height of the PMOS inverters' gate bars
set side [expr {[lindex [dict get $nring bbox] 2] + [tmc::rule ndiff_nwell_space]}]
foreach var {inv_x inv_xb} sign {-1 1} row_p [list $buf_x $buf_xb] net {X XB} {
    set row [set $var]
    set row [tmc::place $row [expr {$sign * ($side + [tmc::span_x [dict get $row bbox]] / 2)}] $tier]
    set dy [expr {[lindex [tmc::centre [tmc::bar $row_p gate $net]] 1] - [lindex [tmc::centre [tmc::bar $row gate $net]] 1]}]
    set $var [tmc::shift $row 0 $dy]
}

# Tie the rails to the rings
puts "layout: routing"
tmc::tie $pring [tmc::bar $footer sd VSS] bottom
tmc::tie $pring [tmc::bar $inv_x sd VSS] top
tmc::tie $pring [tmc::bar $inv_xb sd VSS] top
foreach row [list $input $nlatch] {
    tmc::tie_dummies $pring $row VSS
}
tmc::tie $nring [tmc::bar $strip sd VDD] bottom

# Tie each keeper's source up to the ring in a strap of the least width beside
# its bar, on the side towards the axis, clear of the output's stack on its gate
set width [tmc::rule m1_width]
foreach row [list $keeper_x $keeper_xb] sign {1 -1} {
    lassign [tmc::bar $row sd VDD] x0 y0 x1
    set edge [expr {$sign > 0 ? $x1 : $x0}]
    tmc::draw met1 [list [tmc::min $edge [expr {$edge + $sign * $width}]] $y0 \
        [tmc::max $edge [expr {$edge + $sign * $width}]] [lindex [dict get $nring inner] 3]]
}
tmc::tie $nring [tmc::bar $buf_x sd VDD] bottom
tmc::tie $nring [tmc::bar $buf_xb sd VDD] bottom
tmc::tie $nring [tmc::bar $reset_p sd VDD] left
tmc::tie $nring [tmc::bar $reset_q sd VDD] right

# Join the footer to the tail beside the axis, which SAE takes
set x_tail 0.45
set tail [tmc::reach met1 [tmc::bar $footer sd TAIL] [expr {$x_tail + 0.2}]]
tmc::riser met2 $x_tail [list met1 $tail] [list met1 [tmc::bar $input sd TAIL]]

# Join the input drains to the latch sources, P on the outer pieces and Q on
# the inner ones, with one riser on each side of the axis for each net
lassign [tmc::bar $nlatch sd P 1] p_inner
lassign [tmc::bar $input sd Q] - - q_end
set x_p [tmc::on_grid [expr {$p_inner + 0.2}]]
set x_q [tmc::on_grid [expr {$q_end - 0.25}]]
foreach sign {-1 1} index {0 1} {
    set drain [tmc::reach met1 [tmc::bar $input sd P] [expr {$sign * ($x_p + 0.2)}]]
    tmc::riser met2 [expr {$sign * $x_p}] [list met1 $drain] [list met1 [tmc::bar $nlatch sd P $index]]
    tmc::riser met2 [expr {$sign * $x_q}] [list met1 [tmc::bar $input sd Q]] \
        [list met1 [tmc::bar $nlatch sd Q $index]]
}

# Take P and Q up to their resets on metal 3, between the outputs' risers and
# the strip, each from its riser to the input pair by a metal 2 jog of the same
# length. The top stack sits just under the drain bar, so that its metal 3
# keeps clear of the output's wire to the keeper above.
set x_reset [tmc::on_grid [expr {($x_p + $x_q) / 2}]]
set y_jog [lindex [tmc::centre [tmc::bar $nlatch sd P]] 1]
foreach {net sign row start} [list P -1 $reset_p [expr {-$x_p}] Q 1 $reset_q $x_q] {
    set x [expr {$sign * $x_reset}]
    tmc::line met2 $start $y_jog $x $y_jog
    tmc::via $x $y_jog met2 met3 1
    set drain [tmc::reach met1 [tmc::bar $row sd $net] $x]
    set y [tmc::on_grid [expr {[lindex $drain 1] - 0.1}]]
    tmc::via $x $y met1 met3 1
    tmc::line met3 $x $y_jog $x $y
}

# Run each latch node up a spine from its bar on the NMOS latch to the keeper,
# joining the strip's drains, and across on metal 2 to the gates of both
# output inverters
set x_spine 1.1
foreach {net sign side row_n row_p row_k} [list X -1 gate $inv_x $buf_x $keeper_x XB 1 gate $inv_xb $buf_xb $keeper_xb] {
    set x [expr {$sign * $x_spine}]
    set across [tmc::bar $nlatch $side $net]
    set keeper [tmc::reach met1 [tmc::bar $row_k sd $net] $x]
    tmc::riser met2 $x [list met1 $across] [list met1 $keeper]
    set drains [tmc::bar $strip sd $net]
    tmc::via $x [lindex [tmc::centre $drains] 1] met1 met2
    set gate_p [tmc::bar $row_p gate $net]
    lassign [tmc::centre $gate_p] x_gate y
    tmc::runner met2 $y [list met1 $gate_p] [list met1 [tmc::bar $row_n gate $net]]
    tmc::line met2 $x $y $x_gate $y
}

# Cross-couple the PMOS latch in the strip on metal 2
foreach {net sign} {X -1 XB 1} {
    set pad [tmc::bar $strip gate [expr {$net eq "X" ? "XB" : "X"}]]
    lassign [tmc::centre $pad] x y
    tmc::via $x $y met1 met2
    tmc::line met2 $x $y [expr {-$sign * $x_spine}] $y
}

# Take SAE from the footer up the axis to the strip on metal 3, and on over
# the keepers to the gates of the resets of P and Q on metal 2
set sae_low [tmc::bar $footer gate SAE]
tmc::riser met3 0 [list met1 $sae_low] [list met1 [tmc::bar $strip gate SAE]]
set y_sae [tmc::on_grid [expr {[lindex [dict get $nring inner] 3] + 0.15}]]
lassign [tmc::centre [tmc::bar $strip gate SAE]] - y_strip
tmc::line met3 0 $y_strip 0 $y_sae
tmc::via 0 $y_sae met2 met3 1
foreach row [list $reset_p $reset_q] {
    lassign [tmc::centre [tmc::bar $row gate SAE]] x y
    tmc::via $x $y met1 met2
    tmc::line met2 $x $y $x $y_sae
    tmc::line met2 $x $y_sae 0 $y_sae
}

# Take each output across from the NMOS inverter to the PMOS inverter, both
# with the drain on their outer side, and up to the keeper's gate on metal 3.
# The NMOS inverter's stack sits off its drain pad, away from its source.
foreach {net sign row_n row_p row_k} [list OUT -1 $inv_x $buf_x $keeper_x OUTB 1 $inv_xb $buf_xb $keeper_xb] {
    lassign [tmc::centre [tmc::bar $row_p sd $net]] x_high y_high
    lassign [tmc::centre [tmc::bar $row_k gate $net]] x_gate y_gate
    set low [tmc::bar $row_n sd $net]
    lassign [tmc::centre $low] x_low y_low
    set x [tmc::on_grid [expr {$x_low - $sign * 0.2}]]
    tmc::reach met1 $low [expr {$x - $sign * 0.185}]
    foreach {x_via y_via} [list $x $y_low $x_high $y_high $x_gate $y_gate] {
        tmc::via $x_via $y_via met1 met3
    }
    tmc::line met3 $x $y_low $x $y_high
    tmc::line met3 $x $y_high $x_high $y_high
    tmc::line met3 $x_high $y_high $x_high $y_gate
    tmc::line met3 $x_high $y_gate $x_gate $y_gate
    set y [tmc::on_grid [expr {($y_high + $y_gate) / 2}]]
    dict set out_pins $net [list [expr {$x_high - 0.15}] $y [expr {$x_high + 0.15}] [expr {$y + 0.3}]]
}

# Label the ports
tmc::pin met1 BL 1 [tmc::bar $input gate BL]
tmc::pin met1 BLB 2 [tmc::bar $input gate BLB]
lassign [tmc::centre $sae_low] - y
tmc::pin met3 SAE 3 [list -0.15 $y 0.15 [expr {$y + 0.3}]]
foreach {net index} {OUT 4 OUTB 5} {
    tmc::pin met3 $net $index [dict get $out_pins $net]
}
tmc::pin met1 VDD 6 [lindex [dict get $nring ring] 2 1]
tmc::pin met1 VSS 7 [lindex [dict get $pring ring] 2 1]

puts "layout: saving"
select clear
file mkdir [file join $root build layout] [file join $root build gds]
load sense_amp -silent
cd [file join $root build layout]
writeall force sense_amp {*}[cellname list children sense_amp]
cd $root
gds write [file join $root build gds sense_amp.gds]
