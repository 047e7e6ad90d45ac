# Runner and tally self-test

cd [file dirname [file dirname [file normalize [info script]]]]

set problems 0

# Run a Tcl script and check its exit, its last line and some of its lines
proc check {script arguments status lastLine expected} {
    global problems
    puts "$script on $arguments"
    set channel [open |[list tclsh $script {*}$arguments < /dev/null 2>@1] r]
    set output [read $channel]
    set exitStatus 0
    if {[catch {close $channel} message options]} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            puts "  runner did not run: $message"
            incr problems
            return
        }
        set exitStatus [lindex $errorCode 2]
    }
    set lines [split [string trimright $output \n] \n]

    if {($status eq "fail") != ($exitStatus != 0)} {
        puts "  expected a $status exit, got status $exitStatus"
        incr problems
    }
    if {[lindex $lines end] ne $lastLine} {
        puts "  expected last line '$lastLine', got '[lindex $lines end]'"
        incr problems
    }
    foreach pattern $expected {
        if {![regexp -line -- $pattern $output]} {
            puts "  no line matches '$pattern'"
            incr problems
        }
    }
}

set tally build/tests/runner/one_each.tally
file delete -force $tally
check tests/run.tcl [list --tally $tally tests/cases/runner_one_each.tcl] fail "1 passed, 1 failed" {
    {^PASS passing \([0-9.]+ s\)$}
    {^FAIL failing: exit status 3 \([0-9.]+ s\)$}
    {^    expected failure$}
}
check tests/run.tcl tests/cases/runner_cannot_pass.tcl fail "0 passed, 3 failed" {
    {^FAIL no_command: exit status 127 }
    {^FAIL no_file: exit status 1 }
    {^FAIL too_slow: timed out after 1 s }
}
check tests/run.tcl tests/cases/runner_empty.tcl fail "0 passed, 1 failed" {
    {^FAIL tests/cases/runner_empty.tcl: no tests listed$}
}
check tests/run.tcl tests/cases/runner_no_such_list.tcl fail "0 passed, 1 failed" {
    {^FAIL tests/cases/runner_no_such_list.tcl: cannot read }
}

# Check the tally that the runner wrote
puts "tally written by the runner"
if {![file readable $tally]} {
    puts "  the runner wrote no $tally"
    incr problems
} else {
    set handle [open $tally]
    set written [string trim [read $handle]]
    close $handle
    if {$written ne "PASS passing\nFAIL failing"} {
        puts "  unexpected tally: $written"
        incr problems
    }
}

# Count tallies of the runner and the signoff runs
check tests/tally.tcl {tests/cases/tally_mixed.txt tests/cases/tally_pass.txt} fail "3 passed, 1 failed" {
    {^failed: two$}
}
check tests/tally.tcl {tests/cases/tally_pass.txt tests/cases/tally_mixed.txt} fail "3 passed, 1 failed" {}
check tests/tally.tcl tests/cases/tally_pass.txt pass "1 passed, 0 failed" {}
check tests/tally.tcl {tests/cases/tally_pass.txt tests/cases/tally_garbled.txt} fail \
    "tally: tally tests/cases/tally_garbled.txt has a line that is not PASS or FAIL and a name: 'passed two'" {}
check tests/tally.tcl {tests/cases/tally_pass.txt tests/cases/tally_empty.txt} fail \
    "tally: tally tests/cases/tally_empty.txt lists nothing" {}
check tests/tally.tcl {tests/cases/tally_pass.txt tests/cases/no_such_tally.txt} fail \
    "tally: tally tests/cases/no_such_tally.txt is missing" {}
check tests/tally.tcl {} fail "tally: usage: tclsh tests/tally.tcl TALLY ..." {}

if {$problems > 0} {
    puts "runner and tally self-test: $problems problems"
    exit 1
}
puts "runner and tally self-test: every case as expected"
