# Offset-in-use bench on stand-ins with a known memory

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Run the bench on a stand-in and compare both trip points with the expected ones
proc trips_case {name schematic out after_pos after_neg tolerance} {
    set log ""
    passes "$name: the bench runs" {
        set log [bench_log offset_in_use $schematic $out]
    }
    passes "$name: $after_pos mV after +100 mV and $after_neg mV after -100 mV" {
        set pos [figure $log offset_after_pos_mv]
        set neg [figure $log offset_after_neg_mv]
        puts "     offset_after_pos_mv = $pos, offset_after_neg_mv = $neg"
        if {abs($pos - $after_pos) > $tolerance || abs($neg - $after_neg) > $tolerance} {
            error "trip points $pos and $neg mV, expected $after_pos and $after_neg within $tolerance mV"
        }
    }
}

# Trip at 1 mV less the memory times the sign of the prior read
trips_case "2 mV memory" tests/cases/history_latch.spice build/tests/oiu_history -1.0 3.0 0.1
trips_case "150 mV memory" tests/cases/sticky_latch.spice build/tests/oiu_sticky -149.0 151.0 0.3

# A latch that never decides gives no figure
set stuck ""
passes "stuck latch: the bench runs" {
    set stuck [bench_log offset_in_use tests/cases/stuck_latch.spice build/tests/oiu_stuck]
}
passes "stuck latch: no trip point is printed" {
    foreach name {offset_after_pos_mv offset_after_neg_mv} {
        if {[llength [figures $stuck $name]] > 0} {error "the bench printed $name"}
    }
    foreach prior {1 -1} {
        if {![regexp -line "^offset_in_use: after $prior x 100 mV, step 1 of 13 undecided or range end, bracket .* no figure\$" $stuck]} {
            error "no line saying that the search after $prior x 100 mV gave no figure"
        }
    }
}

finish
