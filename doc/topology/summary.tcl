# Figures of one candidate of the topology study, from the logs that run.tcl left

# Usage: tclsh doc/topology/summary.tcl NAME [FOLDER]
# FOLDER holds the runs, build/topology/NAME unless given.
# Prints, for each corner, |mean| + 3 sigma of the offset samples (sigma with
# n - 1, as signoff's 3sigma statistic), how many samples gave no figure, the
# least resolved_100mv of the samples, the delay, back_to_back_ok, history_mv,
# and at the tt corners energy_fj.
# A log that is missing, or a figure that is missing from one, prints "none"
# and makes the exit status 1, so that a table is never filled from a partial run.

if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh doc/topology/summary.tcl NAME \[FOLDER\]"
    exit 2
}
lassign $argv name base
if {$base eq ""} {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set base [file join $root build topology $name]
}
set complete 1

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The value of figure in one run log, or "" when the log or the line is missing
proc figure {log figure} {
    if {![file exists $log]} {
        return ""
    }
    foreach line [split [slurp $log] \n] {
        if {[regexp "^$figure\\s*=\\s*(\\S+)\\s*$" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    return ""
}

# |mean| + 3 sigma of a list, and the count of values
proc statistic {values} {
    set count [llength $values]
    if {$count < 2} {
        return ""
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    return [list [expr {abs($mean) + 3 * $sigma}] $mean $sigma]
}

proc show {value format} {
    global complete
    if {$value eq ""} {
        set complete 0
        return none
    }
    return [format $format $value]
}

puts [format "%-8s %8s %7s %6s %5s %8s %8s %8s %6s %10s" \
    corner offset mean sigma void resolved delay_ns b2b_ok hist energy_fj]
foreach corner {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} {
    set values {}
    set void 0
    set resolved ""
    for {set sample 1} {$sample <= 40} {incr sample} {
        set log [file join $base offset $corner spec offset ${corner}_sample_$sample run.log]
        set value [figure $log offset_mv]
        set resolve [figure $log resolved_100mv]
        if {$resolve eq ""} {
            set resolved none
        } elseif {$resolved ne "none" && ($resolved eq "" || $resolve < $resolved)} {
            set resolved $resolve
        }
        if {$value eq ""} {
            incr void
        } else {
            lappend values $value
        }
    }
    lassign [statistic $values] offset mean sigma
    if {$void > 0} {
        set offset ""
    }
    set run [file join $base delay $corner spec delay $corner run.log]
    set delay [figure $run delay_ns]
    set run [file join $base back_to_back $corner spec back_to_back $corner run.log]
    set ok [figure $run back_to_back_ok]
    set history [figure $run history_mv]
    set energy -
    if {$corner in {tt tt_cold tt_hot}} {
        set run [file join $base energy_study $corner spec energy_study $corner run.log]
        set energy [show [figure $run energy_fj] %.1f]
    }
    if {$resolved eq "none"} {
        set resolved ""
    }
    puts [format "%-8s %8s %7s %6s %5d %8s %8s %8s %6s %10s" $corner \
        [show $offset %.1f] [show $mean %.1f] [show $sigma %.2f] $void [show $resolved %g] \
        [show $delay %.3f] [show $ok %g] [show $history %.2f] $energy]
}
if {!$complete} {
    puts "some figures are missing; see the logs under $base"
    exit 1
}
