# Runner self-test

cd [file dirname [file dirname [file normalize [info script]]]]

set problems 0

# Run the runner on one case list
proc check {list status lastLine expected} {
    global problems
    puts "runner on $list"
    set channel [open |[list tclsh tests/run.tcl $list < /dev/null 2>@1] r]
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

check tests/cases/runner_one_each.tcl fail "1 passed, 1 failed" {
    {^PASS passing \([0-9.]+ s\)$}
    {^FAIL failing: exit status 3 \([0-9.]+ s\)$}
    {^    expected failure$}
}
check tests/cases/runner_cannot_pass.tcl fail "0 passed, 3 failed" {
    {^FAIL no_command: exit status 127 }
    {^FAIL no_file: exit status 1 }
    {^FAIL too_slow: timed out after 1 s }
}
check tests/cases/runner_signoff_fails.tcl fail "0 passed, 1 failed" {
    {^signoff run tests/cases/runner_no_spec.toml$}
    {^FAIL signoff_runner_no_spec: exit status 1, last line 'SIGNOFF FAIL }
}
check tests/cases/runner_empty.tcl fail "0 passed, 1 failed" {
    {^FAIL tests/cases/runner_empty.tcl: no tests listed$}
}
check tests/cases/runner_no_such_list.tcl fail "0 passed, 1 failed" {
    {^FAIL tests/cases/runner_no_such_list.tcl: cannot read }
}

if {$problems > 0} {
    puts "runner self-test: $problems problems"
    exit 1
}
puts "runner self-test: every case as expected"
