# Offset-in-use bench on stand-ins with a known memory

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Read the trip points after each prior read
proc trips {log} {
    list [figure $log offset_after_pos_mv] [figure $log offset_after_neg_mv]
}

# 2 mV memory: trip at 1 mV less 2 mV times the sign of the prior read
set shifted ""
passes "2 mV memory: the bench runs" {
    set shifted [bench_log offset_in_use tests/cases/history_latch.spice build/tests/oiu_history]
}
passes "2 mV memory: -1 mV after +100 mV and 3 mV after -100 mV" {
    lassign [trips $shifted] after_pos after_neg
    puts "     offset_after_pos_mv = $after_pos, offset_after_neg_mv = $after_neg"
    near $after_pos -1.0 0.1
    near $after_neg 3.0 0.05
}

# 150 mV memory: trip at 1 mV less 150 mV times the sign of the prior read
set sticky ""
passes "150 mV memory: the bench runs" {
    set sticky [bench_log offset_in_use tests/cases/sticky_latch.spice build/tests/oiu_sticky]
}
passes "150 mV memory: -149 mV after +100 mV and 151 mV after -100 mV" {
    lassign [trips $sticky] after_pos after_neg
    puts "     offset_after_pos_mv = $after_pos, offset_after_neg_mv = $after_neg"
    near $after_pos -149.0 0.002
    near $after_neg 151.0 0.002
}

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
