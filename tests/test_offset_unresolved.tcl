# An amplifier whose latch can't resolve must leave the offset row without a figure

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Run the offset bench at tt on a schematic, without mismatch; return signoff's output and the run log
proc offset_run {schematic out} {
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
    return [list $output $text]
}

lassign [offset_run tests/cases/stuck_latch.spice build/tests/offset_stuck] output log
passes "stuck latch: every step undecided" {
    if {![string match "*offset: no figure (13 undecided steps*" $log]} {error "the bench did not report 13 undecided steps"}
}
passes "stuck latch: no offset printed" {
    if {[regexp -line {^offset_mv\s*=} $log]} {error "the bench printed an offset"}
}
passes "stuck latch: the offset row is not measured" {
    if {![string match "*row offset_layout, not measured*" $output]} {error "signoff measured the row: $output"}
}
passes "stuck latch: 100 mV not resolved" {
    if {![regexp -line {^resolved_100mv\s*=\s*0} $log]} {error "resolved_100mv is not 0"}
}

# the same bench on the real schematic gives a figure, so the misses above are the latch's
lassign [offset_run build/netlist/sense_amp.spice build/tests/offset_real] output log
passes "real latch: an offset is printed" {
    if {![regexp -line {^offset_mv\s*=\s*(\S+)} $log -> value] || abs($value) > 2} {error "no offset within 2 mV"}
}

finish
