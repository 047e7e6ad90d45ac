# Offset ramp bench on stand-ins with a known offset

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here .. checks offset_agreement.tcl]
cd [file dirname $here]

# Run a bench of the agreement configuration at tt on a stand-in and return its run log
proc agreement_log {bench schematic out} {
    return [bench_log $bench $schematic $out checks/agreement.toml]
}

# Compare the ramp with the bisection on the same stand-in
proc agrees {ramp bisection} {
    set offset [figure $ramp offset_ramp_mv]
    set reference [figure $bisection offset_mv]
    puts "     offset_ramp_mv = $offset, offset_mv = $reference"
    set verdict [tmc_agreement::judge [list [list tt $reference $offset]]]
    if {[llength [dict get $verdict failures]] > 0} {
        error [join [dict get $verdict failures] "; "]
    }
}

# Check that a figure lies within one fine step of the ramp, 0.25 mV
proc within_step {log name expected} {
    set value [figure $log $name]
    puts "     $name = $value"
    if {abs($value - $expected) > 0.25} {
        error "$name is $value, more than one step from $expected"
    }
}

foreach {case offset up down} {
    repelled_latch -6 -3 -9
    history_latch 1 -1 3
} {
    set ramp ""
    set bisection ""
    passes "$case: both benches run" {
        set ramp [agreement_log offset_ramp tests/cases/$case.spice build/tests/ramp_$case]
        set bisection [agreement_log offset tests/cases/$case.spice build/tests/ramp_${case}_bisection]
    }
    passes "$case: the crossing after +100 mV reads is near $up mV" {
        within_step $ramp ramp_up_mv $up
    }
    passes "$case: the crossing after -100 mV reads is near $down mV" {
        within_step $ramp ramp_down_mv $down
    }
    passes "$case: the ramp offset is near $offset mV" {
        within_step $ramp offset_ramp_mv $offset
    }
    passes "$case: the ramp agrees with the bisection" {
        agrees $ramp $bisection
    }
}

# a latch that never decides gives no figure
set stuck ""
passes "stuck latch: the bench runs" {
    set stuck [agreement_log offset_ramp tests/cases/stuck_latch.spice build/tests/ramp_stuck]
}
passes "stuck latch: no offset and a line saying why" {
    if {[llength [figures $stuck offset_ramp_mv]] > 0} {error "the bench printed an offset"}
    if {![regexp -line {^offset_ramp: coarse up ramp .* has 0 sign changes among its decided clocks, 23 of 23 clocks undecided, no figure$} $stuck line]} {
        error "no line saying that the coarse ramp did not decide"
    }
    puts "     $line"
}

# a latch that can't decide next to its trip point gives no figure
set dead ""
passes "dead band latch: the bench runs" {
    set dead [agreement_log offset_ramp tests/cases/dead_band_latch.spice build/tests/ramp_dead_band]
}
passes "dead band latch: no offset and a line saying the crossing is not known" {
    if {[llength [figures $dead offset_ramp_mv]] > 0} {error "the bench printed an offset"}
    if {![regexp -line {^offset_ramp: fine up ramp has undecided clocks between .* so the crossing is not known within one step, no figure$} $dead line]} {
        error "no line saying that undecided clocks hide the crossing"
    }
    puts "     $line"
}

# a crossing past the bisection's range gives no figure
set far ""
passes "260 mV offset: the bench runs" {
    set far [agreement_log offset_ramp tests/cases/far_offset_latch.spice build/tests/ramp_far_offset]
}
passes "260 mV offset: no offset and a line saying the crossing is in the end step" {
    if {[llength [figures $far offset_ramp_mv]] > 0} {error "the bench printed an offset"}
    if {![regexp -line {^offset_ramp: coarse up ramp crosses in its end step, between 250 and 275 mV, no figure$} $far line]} {
        error "no line saying that the crossing is in the end step"
    }
    puts "     $line"
}

# a latch whose 150 mV memory defeats the prior reads gives no figure
set sticky ""
passes "sticky latch: the bench runs" {
    set sticky [agreement_log offset_ramp tests/cases/sticky_latch.spice build/tests/ramp_sticky]
}
passes "sticky latch: no offset and a line saying the prior reads went wrong" {
    if {[llength [figures $sticky offset_ramp_mv]] > 0} {error "the bench printed an offset"}
    if {![regexp -line {^offset_ramp: coarse up ramp .* prior reads of 100 mV did not end the right way round, no figure$} $sticky line]} {
        error "no line saying that the prior reads went wrong"
    }
    puts "     $line"
}

finish
