# Own test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the arguments: an optional tally file and an optional test list
set listFile tests/list.tcl
set tallyFile ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments argument]
    if {$argument eq "--tally"} {
        if {[llength $arguments] == 0} {
            puts "--tally needs a file"
            exit 2
        }
        set arguments [lassign $arguments tallyFile]
    } else {
        set listFile $argument
    }
}

set jobs 4
if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
    set jobs $env(JOBS)
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "JOBS must be a positive integer, not '$jobs'"
    exit 2
}

# Time limit of one test in seconds
set testLimit 1800
set killGrace 30

set passed 0
set failed 0
set results {}
set names {}

proc seconds {start} {
    format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]
}

proc report {verdict name detail elapsed {tail {}}} {
    global passed failed results
    lappend results "$verdict $name"
    if {$verdict eq "PASS"} {
        incr passed
    } else {
        incr failed
    }
    set line "$verdict $name"
    if {$detail ne ""} {
        append line ": $detail"
    }
    if {$elapsed ne ""} {
        append line " ($elapsed s)"
    }
    puts $line
    foreach text $tail {
        puts "    $text"
    }
    flush stdout
}

# Load the test list
proc loadList {file} {
    if {![file readable $file]} {
        error "cannot read $file"
    }
    set reader [interp create]
    try {
        $reader eval {set tests {}}
        $reader eval [list source $file]
        return [$reader eval {set tests}]
    } finally {
        interp delete $reader
    }
}

# Write the tally in the order of the test list, and the closing line, and exit
# Tests finish in any order when several run at once; the tally does not
# follow that order, so that two runs of the same list write the same tally.
proc close_run {} {
    global passed failed results tallyFile names
    if {$tallyFile ne ""} {
        set ordered {}
        foreach result $results {
            set position [lsearch -exact $names [lindex $result 1]]
            lappend ordered [list $position $result]
        }
        set ordered [lsort -integer -index 0 $ordered]
        file mkdir [file dirname $tallyFile]
        set handle [open $tallyFile w]
        foreach entry $ordered {
            puts $handle [lindex $entry 1]
        }
        close $handle
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

if {[catch {loadList $listFile} testEntries]} {
    report FAIL $listFile $testEntries ""
    close_run
}
set logDir [file join build log [file rootname [file tail $listFile]]]
file mkdir $logDir

# Check the entries
set queue {}
foreach entry $testEntries {
    if {[catch {llength $entry} size] || $size < 2 || $size > 3} {
        report FAIL $listFile "entry is not a name, a command and an optional limit: $entry" ""
        continue
    }
    lassign $entry name command limit
    if {$limit eq ""} {
        set limit $testLimit
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name] || $name in $names} {
        report FAIL $listFile "test name '$name' is not a unique word" ""
        continue
    }
    if {[string trim $command] eq ""} {
        report FAIL $name "no command" ""
        continue
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        report FAIL $name "limit '$limit' is not a count of seconds" ""
        continue
    }
    lappend names $name
    lappend queue [list $name $command $limit]
}
if {[llength $queue] == 0 && $failed == 0} {
    report FAIL $listFile "no tests listed" ""
}

# Start one command
# Its output goes to the log and is kept for the report. The command runs
# under timeout, which ends the whole process group at the limit.
proc launch {id name command limit} {
    global logDir killGrace running
    set log [open [file join $logDir $name.log] w]
    puts $log "\$ $command"
    set pipeline [list timeout -k $killGrace $limit sh -c $command < /dev/null 2>@1]
    if {[catch {open |$pipeline r} channel]} {
        close $log
        return -code error $channel
    }
    fconfigure $channel -blocking 0
    dict set running $id [dict create name $name channel $channel log $log \
        limit $limit lines {} start [clock milliseconds]]
    fileevent $channel readable [list collect $id]
}

proc collect {id} {
    global running
    set channel [dict get $running $id channel]
    while {[gets $channel line] >= 0} {
        puts [dict get $running $id log] $line
        set lines [dict get $running $id lines]
        lappend lines $line
        dict set running $id lines [lrange $lines end-19 end]
    }
    if {[eof $channel]} {
        finish $id
    }
}

# Close a finished command and record how it ended
proc finish {id} {
    global running finished
    set job [dict get $running $id]
    set channel [dict get $job channel]
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }
    close [dict get $job log]
    dict set job status $status
    dict set job elapsed [seconds [dict get $job start]]
    dict unset running $id
    lappend finished $job
    incr ::done
}

# Say how a failed command ended
# timeout exits with 124, or 137 when the command ignored SIGTERM.
proc describe {job} {
    set status [dict get $job status]
    set limit [dict get $job limit]
    if {$status in {124 137} && [dict get $job elapsed] >= $limit} {
        return "timed out after $limit s"
    }
    if {[string is integer -strict $status]} {
        return "exit status $status"
    }
    return $status
}

# Run every own test
set running {}
set finished {}
set done 0
set next 0
set stageStart [clock milliseconds]
puts "tests: [llength $queue] from $listFile, $jobs at a time"
flush stdout

while {$next < [llength $queue] || [dict size $running] > 0} {
    while {$next < [llength $queue] && [dict size $running] < $jobs} {
        lassign [lindex $queue $next] name command limit
        if {[catch {launch $next $name $command $limit} message]} {
            report FAIL $name "could not start: $message" 0.0
        }
        incr next
    }
    if {[dict size $running] > 0} {
        vwait done
    }
    foreach job $finished {
        set name [dict get $job name]
        if {[dict get $job status] eq "0"} {
            report PASS $name "" [dict get $job elapsed]
        } else {
            report FAIL $name [describe $job] [dict get $job elapsed] [dict get $job lines]
        }
    }
    set finished {}
}
puts "tests took [seconds $stageStart] s"
close_run
