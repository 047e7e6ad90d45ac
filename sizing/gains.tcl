# Referral gains by simulation

source [file join [file dirname [info script]] kit.tcl]

# Netlist text with new sizes on some instances
# sizes is a dict of instance name (with its X prefix) to {W L nf}.
proc sizing::resize {text sizes} {
    set lines [split $text \n]
    dict for {name size} $sizes {
        lassign $size width length fingers
        set index [lsearch -regexp $lines "^$name\\s"]
        if {$index < 0} {
            error "no instance $name in the netlist"
        }
        set line [lindex $lines $index]
        foreach {key value} [list L $length W $width nf $fingers] {
            if {![regsub "\\m$key=\\S+" $line "$key=$value" line]} {
                error "instance $name has no $key: $line"
            }
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

# Netlist text with a source of step_mv in series with one instance's gate
proc sizing::shift_gate {text name step_mv {source VSHIFT}} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines "^$name\\s"]
    if {$index < 0} {
        error "no instance $name in the netlist"
    }
    set words [split [lindex $lines $index] " "]
    set gate [lindex $words 2]
    lset words 2 ${gate}_SHIFTED
    lset lines $index [join $words " "]
    set end [lsearch -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "the netlist has no .ends"
    }
    set lines [linsert $lines $end "$source ${gate}_SHIFTED $gate [expr {$step_mv / 1000.0}]"]
    return [join $lines \n]
}

# Offset of a netlist with no mismatch at each corner, from signoff sim
# Where the bench's search stops at an undecided step, the trip point lies in
# the bracket that it prints, and the bracket's middle stands for the offset
# when it is at most bracket_mv wide. Any other corner without a figure fails
# the whole run.
proc sizing::offsets {config netlist corners jobs out {bracket_mv 0.25}} {
    file delete -force $out
    set only {}
    if {[llength $corners] == 1} {
        set only [list --corner [lindex $corners 0]]
    }
    catch {exec signoff sim $config offset --schematic --samples 0 -j $jobs {*}$only \
        -D schematic=$netlist --out $out 2>@1} output
    set result {}
    foreach corner $corners {
        set log $out/spec/offset/$corner/run.log
        if {[regexp -line "^offset $corner: offset_mv=(\[^,\]+)," $output -> value]
                && [string is double -strict $value]} {
            dict set result $corner $value
            continue
        }
        if {![file readable $log]} {
            error "no offset at $corner for $netlist and no $log"
        }
        set text [sizing::slurp $log]
        if {![regexp -line {^offset: step \d+ of \d+ undecided, bracket (\S+) \.\. (\S+) mV} $text -> low high]
                || ![string is double -strict $low] || ![string is double -strict $high]} {
            error "no offset at $corner for $netlist; see $log"
        }
        if {$high - $low > $bracket_mv} {
            error "the search at $corner for $netlist stopped with a bracket of $low .. $high mV, wider than $bracket_mv mV; see $log"
        }
        dict set result $corner [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Gain of each probed instance at each corner
# Each instance's gate is stepped by +step and -step, and the gain is the
# offset difference over twice the step. A fixed bias on one more gate keeps
# the trip point away from zero input, where a symmetric netlist cannot
# decide and the search would stop at its first step.
proc sizing::gains {config text probes corners jobs folder step_mv biases {bias_device XMIN2}} {
    file mkdir $folder
    set gains {}
    foreach name $probes {
        set runs {}
        set found 0
        foreach bias $biases {
            set biased [sizing::shift_gate $text $bias_device $bias VBIAS]
            if {![catch {
                foreach sign {1 -1} {
                    set netlist [file join $folder ${name}_$sign.spice]
                    set handle [open $netlist w]
                    puts -nonewline $handle [sizing::shift_gate $biased $name [expr {$sign * $step_mv}]]
                    close $handle
                    puts "  stepping $name by [expr {$sign * $step_mv}] mV with $bias mV on $bias_device"
                    dict set runs $sign [sizing::offsets $config $netlist $corners $jobs \
                        [file join $folder ${name}_$sign]]
                }
            } message]} {
                set found 1
                break
            }
            puts "  $message"
        }
        if {!$found} {
            error "no bias of $biases gave $name an offset at every corner"
        }
        foreach corner $corners {
            set up [dict get $runs 1 $corner]
            set down [dict get $runs -1 $corner]
            dict set gains $name $corner [expr {abs($up - $down) / (2.0 * $step_mv)}]
        }
    }
    return $gains
}
