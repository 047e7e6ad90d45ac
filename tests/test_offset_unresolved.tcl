# Offset bench on a latch that can't resolve

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Run the offset bench at tt on a schematic without mismatch and return its run log
proc offset_log {schematic out} {
    file delete -force $out
    puts "running the offset bench on $schematic"
    catch {exec signoff sim signoff/sense_amp.toml offset --schematic --corner tt --samples 0 -j 1 \
        -D schematic=$schematic --out $out 2>@1} output
    set log $out/spec/offset/tt/run.log
    if {![file exists $log]} {
        error "no run log $log; signoff said: $output"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text error_line]} {
        error "ngspice reported an error in $log: $error_line"
    }
    return $text
}

# Read the one number printed under a name, failing when it is absent or garbled
proc figure {log name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $log]
    if {[llength $lines] != 1} {
        error "expected one $name line, found [llength $lines]"
    }
    if {![regexp "^$name\\s*=\\s*(\\S+)\$" [lindex $lines 0] -> value] || ![string is double -strict $value]} {
        error "can't read [lindex $lines 0]"
    }
    return $value
}

set stuck ""
passes "stuck latch: the bench runs" {
    set stuck [offset_log tests/cases/stuck_latch.spice build/tests/offset_stuck]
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
    set real [offset_log build/netlist/sense_amp.spice build/tests/offset_real]
}
passes "real latch: an offset is printed" {
    puts "     offset_mv = [figure $real offset_mv]"
}
passes "real latch: no undecided step" {
    if {$real eq ""} {error "no run log"}
    if {[regexp -line {^offset: .*no figure} $real line]} {error $line}
}

finish
