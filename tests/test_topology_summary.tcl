# Topology study summary

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/lib.tcl

set corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
set root build/tests/topology_summary

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Write a full set of run logs, with the offset samples from a proc
proc tree {folder offsets resolves} {
    global corners
    file delete -force $folder
    foreach corner $corners {
        for {set sample 1} {$sample <= 40} {incr sample} {
            set offset [lindex $offsets [expr {$sample - 1}]]
            set resolve [lindex $resolves [expr {$sample - 1}]]
            write $folder/offset/$corner/spec/offset/${corner}_sample_$sample/run.log \
                "offset_mv = $offset\nresolved_100mv = $resolve"
        }
        write $folder/delay/$corner/spec/delay/$corner/run.log "delay_ns = 5.0e-01"
        write $folder/back_to_back/$corner/spec/back_to_back/$corner/run.log \
            "back_to_back_ok = 1.0\nhistory_mv = 2.5e-01"
        if {$corner in {tt tt_cold tt_hot}} {
            write $folder/energy_study/$corner/spec/energy_study/$corner/run.log "energy_fj = 7.0e+01"
        }
    }
}

# Run the summary and return its exit status and output
proc summary {folder} {
    set status 0
    if {[catch {exec tclsh doc/topology/summary.tcl case $folder 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

proc row {output corner} {
    if {![regexp -line "^$corner\\s.*\$" $output line]} {
        error "no row for $corner in: $output"
    }
    return $line
}

# Twenty samples at +12 mV and twenty at -8 mV: mean 2, sigma 10 * sqrt(40/39)
set offsets [concat [lrepeat 20 12.0] [lrepeat 20 -8.0]]
set ones [lrepeat 40 1.0]
set sigma [expr {10.0 * sqrt(40.0 / 39.0)}]
set expected [format %.1f [expr {2.0 + 3 * $sigma}]]

passes "statistic by hand" {
    tree $root/clean $offsets $ones
    lassign [summary $root/clean] status output
    if {$status != 0} {
        error "exit $status: $output"
    }
    set line [row $output ss_hot]
    if {[lindex $line 1] ne $expected || [lindex $line 2] ne "2.0" || [lindex $line 3] ne [format %.2f $sigma]} {
        error "expected $expected, mean 2.0, sigma [format %.2f $sigma], got $line"
    }
    if {[lindex [row $output tt_hot] end] ne "70.0"} {
        error "energy not read: [row $output tt_hot]"
    }
}

# Least resolved_100mv, with the unresolved sample first and last
foreach {case position} {first 0 last 39} {
    passes "least resolved with the 0 $case" {
        tree $root/resolve_$case $offsets [lreplace $ones $position $position 0.0]
        lassign [summary $root/resolve_$case] status output
        if {[lindex [row $output ff_cold] 5] ne "0"} {
            error "expected 0 resolved, got [row $output ff_cold]"
        }
    }
}

passes "missing sample log" {
    tree $root/missing $offsets $ones
    file delete -force $root/missing/offset/tt/spec/offset/tt_sample_7
    lassign [summary $root/missing] status output
    set line [row $output tt]
    if {$status == 0 || [lindex $line 1] ne "none" || [lindex $line 4] ne "1"} {
        error "exit $status, row $line"
    }
}

passes "garbled figure" {
    tree $root/garbled $offsets $ones
    write $root/garbled/delay/ss_cold/spec/delay/ss_cold/run.log "delay_ns = 0.5ns"
    lassign [summary $root/garbled] status output
    if {$status == 0 || [lindex [row $output ss_cold] 6] ne "none"} {
        error "exit $status, row [row $output ss_cold]"
    }
}

passes "no runs at all" {
    file delete -force $root/empty
    lassign [summary $root/empty] status output
    if {$status == 0} {
        error "passed on an empty folder: $output"
    }
}

finish
