# Offset bench on a latch that can't resolve

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set stuck ""
passes "stuck latch: the bench runs" {
    set stuck [bench_log offset tests/cases/stuck_latch.spice build/tests/offset_stuck]
}
passes "stuck latch: no offset printed" {
    if {$stuck eq ""} {error "no run log"}
    if {[regexp -line {^offset_mv\s*=} $stuck]} {error "the bench printed an offset"}
}
passes "stuck latch: the search ends at step 1 with the full bracket" {
    set pattern {^offset: step (\S+) of 13 undecided, bracket (\S+) \.\. (\S+) mV}
    set found [regexp -all -inline -line $pattern $stuck]
    if {[llength $found] != 4} {error "expected one undecided-step line, found [expr {[llength $found] / 4}]"}
    lassign $found line step lo hi
    if {$step != 1} {error "the search went on to step $step"}
    near $lo -250
    near $hi 250
}
passes "stuck latch: 100 mV not resolved" {
    if {[figure $stuck resolved_100mv] != 0} {error "resolved_100mv is not 0"}
}
passes "stuck latch: 100 mV split is small" {
    set split [figure $stuck split_100mv_mv]
    if {abs($split) > 50} {error "split of $split mV"}
    puts "     split_100mv_mv = $split"
}

# the same bench on the real schematic gives a figure, so the misses above are the latch's
set real ""
passes "real latch: the bench runs" {
    set real [bench_log offset build/netlist/sense_amp.spice build/tests/offset_real]
}
passes "real latch: an offset is printed" {
    puts "     offset_mv = [figure $real offset_mv]"
}
passes "real latch: no undecided step" {
    if {$real eq ""} {error "no run log"}
    if {[regexp -line {^offset: .*no figure} $real line]} {error $line}
}

finish
