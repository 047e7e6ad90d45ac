# Offset agreement of the ramp and the bisection

source [file join [file dirname [info script]] netlist.tcl]

namespace eval tmc_agreement {
    variable corners {tt_cold ss_hot}
    variable samples 10
    variable out build/checks/offset_agreement

    # Allowed difference of a pair, 1 mV plus 5 % of the bisection's offset
    variable floor_mv 1.0
    variable fraction 0.05

    # bench and the figure it prints
    variable benches {offset offset_mv offset_ramp offset_ramp_mv}
}

# Seed that a run deck sets with .option seed=K
proc tmc_agreement::seed {deck} {
    set text [tmc_netlist::read_text $deck "run deck"]
    set found [regexp -all -inline -line -nocase {^\.option\s+seed\s*=\s*(\S*)} $text]
    if {[llength $found] != 2} {
        error "expected one .option seed line in $deck, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value]} {
        error "can't read the seed '$value' in $deck"
    }
    return $value
}

# The one figure that a run log prints under a name
# A log without the figure is an undecided run, and the error passes on the
# bench's own line saying why.
proc tmc_agreement::figure {log name} {
    set text [tmc_netlist::read_text $log "run log"]
    if {[regexp -line {^Error.*$} $text error_line]} {
        error "ngspice reported an error in $log: $error_line"
    }
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        set reason "the bench printed no reason"
        regexp -line {^\S+: .*no figure.*$} $text reason
        error "undecided, no $name in $log: $reason"
    }
    if {[llength $lines] > 1} {
        error "expected one $name line in $log, found [llength $lines]"
    }
    set line [lindex $lines 0]
    if {![regexp "^$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
            || ![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "can't read '$line' in $log"
    }
    return $value
}

proc tmc_agreement::allowed {bisection} {
    variable floor_mv
    variable fraction
    return [expr {$floor_mv + $fraction * abs($bisection)}]
}

# Judge pairs of {label bisection ramp}
# A value that is not a number is the reason why that run gave no figure.
# Returns a dict with the largest difference of the decided pairs (worst,
# worst_label, empty when none decided) and the failures, each a label and a message.
proc tmc_agreement::judge {pairs} {
    set worst ""
    set worst_label ""
    set failures {}
    foreach pair $pairs {
        lassign $pair label bisection ramp
        set problems {}
        foreach {bench value} [list bisection $bisection ramp $ramp] {
            if {![string is double -strict $value]} {
                lappend problems "$bench: $value"
            }
        }
        if {[llength $problems] > 0} {
            puts "  $label: FAIL, [join $problems {; }]"
            lappend failures [list $label "$label undecided"]
            continue
        }
        set difference [expr {abs($ramp - $bisection)}]
        set limit [tmc_agreement::allowed $bisection]
        set verdict ok
        if {$difference > $limit} {
            set verdict FAIL
            lappend failures [list $label [format "%s differs by %.3f mV, over %.3f mV" $label $difference $limit]]
        }
        puts [format "  %s: bisection %8.3f mV, ramp %8.3f mV, difference %6.3f mV, allowed %5.3f mV, %s" \
            $label $bisection $ramp $difference $limit $verdict]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
            set worst_label $label
        }
    }
    return [dict create worst $worst worst_label $worst_label failures $failures]
}

# Samples listed as misses in the pending list, as labels "CORNER sample K"
# A row tyrmatchcells:miss:offset_agreement:CORNER:K names one sample.
proc tmc_agreement::listed {path} {
    set text [tmc_netlist::read_text $path "pending list"]
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^tyrmatchcells:miss:offset_agreement:(\S+)} $line -> key]} {
            if {![regexp {^([a-z_]+):([0-9]+)$} $key -> corner sample]} {
                error "can't read the miss row: $line"
            }
            lappend labels "$corner sample $sample"
        }
    }
    return $labels
}

# Split the failures into those that are listed misses and those that are not,
# and find listed misses that no longer fail
proc tmc_agreement::sort_misses {failures listed} {
    set unlisted {}
    set misses {}
    foreach failure $failures {
        lassign $failure label message
        if {$label in $listed} {
            lappend misses $message
        } else {
            lappend unlisted $message
        }
    }
    set stale {}
    foreach label $listed {
        if {$label ni [lmap failure $failures {lindex $failure 0}]} {
            lappend stale "$label is listed as a miss but agrees; remove its row"
        }
    }
    return [list $misses $unlisted $stale]
}

# Read the figure of sample K of a bench, after checking that its deck ran
# with seed K. Returns the figure, or the reason why there is none.
proc tmc_agreement::sample {folder name sample} {
    catch {
        set seed [tmc_agreement::seed [file join $folder run.sp]]
        if {$seed != $sample} {
            error "[file join $folder run.sp] sets seed $seed, not $sample"
        }
        tmc_agreement::figure [file join $folder run.log] $name
    } result
    return $result
}

# Run one bench at one corner on the extracted netlist
proc tmc_agreement::run {bench corner netlist jobs} {
    variable out
    variable samples
    set folder [file join $out ${bench}_$corner]
    puts "running $bench at $corner, $samples samples, -j $jobs, in $folder"
    flush stdout
    set start [clock seconds]
    # signoff sim exits non-zero when a row of the bisection bench is missed,
    # which is not this check's matter, so each sample is judged from its log
    catch {exec signoff sim checks/agreement.toml $bench --schematic -D schematic=$netlist \
        --corner $corner --samples $samples -j $jobs --out $folder 2>@1} output
    regsub {\nchild process exited abnormally$} $output {} output
    puts $output
    puts "$bench at $corner took [expr {[clock seconds] - $start}] s"
    flush stdout
    return [file join $folder spec $bench]
}

proc tmc_agreement::main {jobs} {
    variable corners
    variable samples
    variable benches
    variable floor_mv
    variable fraction

    set netlist [tmc_netlist::fresh sense_amp]
    puts "netlist $netlist is present and not older than its layout or schematic netlist"

    foreach corner $corners {
        foreach {bench name} $benches {
            dict set runs $corner $bench [tmc_agreement::run $bench $corner $netlist $jobs]
        }
    }

    # check the seeds of every sample in both benches, then judge the pairs
    puts [format "pairs allowed to differ by %.1f mV plus %.0f %% of the bisection's offset" \
        $floor_mv [expr {100 * $fraction}]]
    set failures {}
    foreach corner $corners {
        set pairs {}
        set seeded 0
        for {set k 1} {$k <= $samples} {incr k} {
            set values {}
            set seeds {}
            foreach {bench name} $benches {
                set folder [file join [dict get $runs $corner $bench] ${corner}_sample_$k]
                lappend values [tmc_agreement::sample $folder $name $k]
                catch {tmc_agreement::seed [file join $folder run.sp]} seed
                lappend seeds $seed
            }
            if {[lsort -unique $seeds] eq $k} {
                incr seeded
            }
            lappend pairs [list "$corner sample $k" {*}$values]
        }
        puts "$corner: $seeded of $samples samples ran with .option seed=K for sample K in the run.sp of both benches"
        set verdict [tmc_agreement::judge $pairs]
        if {[dict get $verdict worst] eq ""} {
            puts "$corner: no sample gave both figures"
        } else {
            puts [format "%s: largest difference %.3f mV, at %s" $corner \
                [dict get $verdict worst] [dict get $verdict worst_label]]
        }
        if {$seeded != $samples} {
            lappend failures [list "$corner seeds" "$corner: [expr {$samples - $seeded}] samples without seed K in both run.sp"]
        }
        lappend failures {*}[dict get $verdict failures]
    }

    # a listed miss does not fail the check, but a miss that is not listed does,
    # and so does a listed one that now agrees
    lassign [tmc_agreement::sort_misses $failures [tmc_agreement::listed signoff/pending]] misses unlisted stale
    foreach message $misses {
        puts "listed miss: $message"
    }
    set problems [concat $unlisted $stale]
    if {[llength $problems] > 0} {
        error "[llength $problems] failures: [join $problems {; }]"
    }
    return [llength $misses]
}

# Read --jobs N, by default JOBS or the number of cores
proc tmc_agreement::jobs {arguments} {
    set jobs ""
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
    }
    if {$jobs eq ""} {
        set jobs [exec nproc]
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        if {$argument ne "--jobs" || [llength $arguments] == 0} {
            error "usage: tclsh checks/offset_agreement.tcl \[--jobs N\]"
        }
        set arguments [lassign $arguments jobs]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs must be a positive integer, not '$jobs'"
    }
    return $jobs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {tmc_agreement::main [tmc_agreement::jobs $argv]} misses]} {
        puts "FAIL: $misses"
        exit 1
    }
    if {$misses > 0} {
        puts "PASS: the ramp and the bisection agree on every sample but the $misses listed misses"
    } else {
        puts "PASS: the ramp and the bisection agree on every sample"
    }
}
