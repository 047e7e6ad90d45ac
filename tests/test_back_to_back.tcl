# Back-to-back bench on stand-ins with a known history

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set sticky ""
passes "sticky latch: the bench runs" {
    set sticky [bench_log back_to_back tests/cases/sticky_latch.spice build/tests/b2b_sticky]
}
passes "sticky latch: the second read of each sequence is wrong" {
    if {[figure $sticky back_to_back_ok] != 0} {error "back_to_back_ok is not 0"}
    foreach first {1 -1} {
        if {![regexp -line "^back_to_back: reads from $first x 100 mV, correct 1 0 1\$" $sticky]} {
            error "no line with reads 1 0 1 from $first x 100 mV"
        }
    }
}
passes "sticky latch: the trip point moves by its 150 mV memory" {
    set history [figure $sticky history_mv]
    puts "     history_mv = $history"
    near $history 150 0.002
}

set shifted ""
passes "2 mV memory: the bench runs" {
    set shifted [bench_log back_to_back tests/cases/history_latch.spice build/tests/b2b_history]
}
passes "2 mV memory: every read is right" {
    if {[figure $shifted back_to_back_ok] != 1} {error "back_to_back_ok is not 1"}
}
passes "2 mV memory: the trip point moves by 2 mV toward the last decision" {
    set history [figure $shifted history_mv]
    puts "     history_mv = $history"
    near $history 2.0 0.05
    if {![regexp -line {^history: trip point (\S+) mV after 1 x 100 mV$} $shifted -> after_pos] ||
        ![regexp -line {^history: trip point (\S+) mV after -1 x 100 mV$} $shifted -> after_neg]} {
        error "no trip point after one of the prior reads"
    }
    if {$after_pos >= $after_neg} {error "the trip point moved away from the last decision"}
}

set stuck ""
passes "stuck latch: the bench runs" {
    set stuck [bench_log back_to_back tests/cases/stuck_latch.spice build/tests/b2b_stuck]
}
passes "stuck latch: no read is right and no history is printed" {
    if {[figure $stuck back_to_back_ok] != 0} {error "back_to_back_ok is not 0"}
    if {[llength [figures $stuck history_mv]] > 0} {error "the bench printed a history"}
    if {![regexp -line {^history: no figure, 0 of 3 searches gave a trip point$} $stuck]} {
        error "no line saying that no search gave a trip point"
    }
}

# the real schematic gives both figures
set real ""
passes "real schematic: the bench runs" {
    set real [bench_log back_to_back build/netlist/sense_amp.spice build/tests/b2b_real]
}
passes "real schematic: both figures printed" {
    puts "     back_to_back_ok = [figure $real back_to_back_ok], history_mv = [figure $real history_mv]"
}

finish
