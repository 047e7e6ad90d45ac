# Batch Magic runs end with the script's status

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Run scripts/magic_batch.sh on a script; return its exit status and output
proc batch {script {environment {}}} {
    set command [list env {*}$environment scripts/magic_batch.sh $script]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic_batch.sh did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

puts "running a script that stops on an error"
lassign [batch tests/cases/magic_stops_early.tcl] status output
passes "a script that stops early exits with 1" {
    if {$status != 1} {error "exit status $status"}
}
passes "nothing after the error runs" {
    if {[string first "before the error" $output] < 0} {error "the script did not start"}
    if {[string first "after the error" $output] >= 0} {error "the script went on after its error"}
}

puts "running a script that runs to its end"
lassign [batch tests/cases/magic_runs_through.tcl] status output
passes "a script that runs through exits with 0" {
    if {$status != 0} {error "exit status $status: $output"}
    if {[string first "last line" $output] < 0} {error "the script did not reach its last line"}
}

puts "running with a bad kit or script"
lassign [batch tests/cases/magic_runs_through.tcl {-u PDK_ROOT}] status output
passes "no PDK_ROOT fails" {
    if {$status == 0 || [string first "PDK_ROOT is not set" $output] < 0} {error "exit $status: $output"}
}
lassign [batch tests/cases/magic_runs_through.tcl {PDK_ROOT=/nokit}] status output
passes "a PDK_ROOT without sky130A fails" {
    if {$status == 0 || [string first "holds no sky130A" $output] < 0} {error "exit $status: $output"}
}
lassign [batch tests/cases/no_such_script.tcl] status output
passes "a missing script fails" {
    if {$status == 0 || [string first "cannot read" $output] < 0} {error "exit $status: $output"}
}

finish
