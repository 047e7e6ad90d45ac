# Count of the project's tests and signoff runs

# Read one tally file of PASS and FAIL lines
proc read_tally {path} {
    if {![file readable $path]} {
        error "tally $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set entries {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(PASS|FAIL) (\S+)$} $line -> verdict name]} {
            error "tally $path has a line that is not PASS or FAIL and a name: '$line'"
        }
        lappend entries $verdict $name
    }
    if {[llength $entries] == 0} {
        error "tally $path lists nothing"
    }
    return $entries
}

proc main {paths} {
    if {[llength $paths] == 0} {
        error "usage: tclsh tests/tally.tcl TALLY ..."
    }
    set passed 0
    set failed 0
    foreach path $paths {
        foreach {verdict name} [read_tally $path] {
            if {$verdict eq "PASS"} {
                incr passed
            } else {
                incr failed
                puts "failed: $name"
            }
        }
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

if {[catch {main $argv} status]} {
    puts "tally: $status"
    exit 1
}
exit $status
