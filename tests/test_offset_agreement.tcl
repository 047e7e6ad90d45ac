# Offset agreement check on written run logs and netlists

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here .. checks offset_agreement.tcl]
cd [file dirname $here]
set cases tests/cases

# Judge pairs and fail with the failures, if any
proc judged {pairs} {
    set verdict [tmc_agreement::judge $pairs]
    set failures [dict get $verdict failures]
    if {[llength $failures] > 0} {
        error [join [lmap failure $failures {lindex $failure 1}] "; "]
    }
    return $verdict
}

# Pair the bisection log with a ramp log, whose figure may be a reason for none
proc pair_with {label ramp_log} {
    global cases
    set bisection [tmc_agreement::figure $cases/agreement_offset.log offset_mv]
    catch {tmc_agreement::figure $ramp_log offset_ramp_mv} ramp
    return [list $label $bisection $ramp]
}

# tolerance
passes "1 mV plus 5 % of a 10 mV bisection allows 1.5 mV" {
    near [tmc_agreement::allowed 10.0] 1.5
    near [tmc_agreement::allowed -10.0] 1.5
}
passes "a ramp 1.49 mV from a 10 mV bisection agrees" {
    set verdict [judged [list [pair_with inside $cases/agreement_ramp_inside.log]]]
    near [dict get $verdict worst] 1.49 1e-6
}
fails "a ramp 1.51 mV from a 10 mV bisection disagrees" {past differs by 1.510 mV, over 1.500 mV} {
    judged [list [pair_with past $cases/agreement_ramp_past.log]]
}
fails "a ramp of the opposite sign disagrees" {swapped differs by 20.000 mV, over 1.500 mV} {
    judged [list [pair_with swapped $cases/agreement_ramp_swapped.log]]
}

# largest difference, whatever the order of the pairs
set small {small -20.0 -20.3}
set large {large 5.0 5.8}
foreach {order pairs} [list "small first" [list $small $large] "large first" [list $large $small]] {
    passes "unequal pairs, $order: the larger difference is reported" {
        set verdict [judged $pairs]
        near [dict get $verdict worst] 0.8 1e-6
        if {[dict get $verdict worst_label] ne "large"} {
            error "worst pair is [dict get $verdict worst_label]"
        }
    }
}
passes "a failing pair among passing ones is still reported as the worst" {
    set verdict [tmc_agreement::judge [list $small [pair_with past $cases/agreement_ramp_past.log] $large]]
    if {[dict get $verdict worst_label] ne "past"} {error "worst pair is [dict get $verdict worst_label]"}
    if {[llength [dict get $verdict failures]] != 1} {error "failures: [dict get $verdict failures]"}
}

# results that give no figure
fails "a ramp log without a figure is undecided" {undecided, no offset_ramp_mv in *: offset_ramp: fine up ramp has undecided clocks*} {
    tmc_agreement::figure $cases/agreement_ramp_none.log offset_ramp_mv
}
fails "an undecided ramp fails the pair" {missing undecided} {
    judged [list [pair_with missing $cases/agreement_ramp_none.log]]
}
fails "an undecided bisection fails the pair" {missing undecided} {
    judged [list [list missing "undecided, no offset_mv in run.log: offset: step 6 of 13 undecided" 4.0] $small]
}
fails "a garbled figure can't be read" {can't read 'offset_ramp_mv = 1.02.5e+01'*} {
    tmc_agreement::figure $cases/agreement_ramp_garbled.log offset_ramp_mv
}
fails "a garbled figure fails the pair" {garbled undecided} {
    judged [list [pair_with garbled $cases/agreement_ramp_garbled.log]]
}
fails "a log with an ngspice error fails" {ngspice reported an error in *: Error: no such function as sgn,} {
    tmc_agreement::figure $cases/agreement_ramp_error.log offset_ramp_mv
}
fails "a missing run log fails" {run log */no_such.log is missing} {
    tmc_agreement::figure $cases/no_such.log offset_ramp_mv
}
fails "a figure printed twice fails" {expected one offset_ramp_mv line*found 2} {
    set folder build/tests/agreement_twice
    file mkdir $folder
    set handle [open $folder/run.log w]
    puts $handle "offset_ramp_mv = 1.0\noffset_ramp_mv = 2.0"
    close $handle
    tmc_agreement::figure $folder/run.log offset_ramp_mv
}

# seeds of the run decks
passes "a deck with .option seed=3 has seed 3" {
    if {[tmc_agreement::seed $cases/agreement_seed_3.sp] != 3} {error "seed is not 3"}
}
fails "a deck without a seed fails" {expected one .option seed line in *, found 0} {
    tmc_agreement::seed $cases/agreement_seed_none.sp
}
set folder build/tests/agreement_sample
file delete -force $folder
file mkdir $folder
file copy $cases/agreement_seed_3.sp $folder/run.sp
file copy $cases/agreement_ramp_inside.log $folder/run.log
passes "sample 3 run with seed 3 gives its figure" {
    near [tmc_agreement::sample $folder offset_ramp_mv 3] 11.49
}
fails "sample 4 run with seed 3 fails its pair" {wrong_seed undecided} {
    set value [tmc_agreement::sample $folder offset_ramp_mv 4]
    puts "     $value"
    judged [list [list wrong_seed 10.0 $value]]
}

# extracted netlist present and fresh
set root build/tests/agreement_netlist
proc netlist_tree {root} {
    global cases
    file delete -force $root
    foreach folder {extracted gds netlist} {
        file mkdir $root/build/$folder
    }
    file copy $cases/sae_devices.spice $root/build/netlist/sense_amp.spice
    file copy $cases/sae_devices.spice $root/build/gds/sense_amp.gds
    file copy $cases/sae_devices.spice $root/build/extracted/sense_amp.spice
    set now [clock seconds]
    file mtime $root/build/netlist/sense_amp.spice [expr {$now - 20}]
    file mtime $root/build/gds/sense_amp.gds [expr {$now - 20}]
    file mtime $root/build/extracted/sense_amp.spice [expr {$now - 10}]
}
passes "a fresh netlist is accepted" {
    netlist_tree $root
    tmc_netlist::fresh sense_amp $root
}
fails "a missing netlist fails" {extracted netlist */build/extracted/sense_amp.spice is missing; run make extract} {
    netlist_tree $root
    file delete $root/build/extracted/sense_amp.spice
    tmc_netlist::fresh sense_amp $root
}
fails "a netlist older than its layout fails" {extracted netlist * is older than */sense_amp.gds; run make extract} {
    netlist_tree $root
    file mtime $root/build/gds/sense_amp.gds [clock seconds]
    tmc_netlist::fresh sense_amp $root
}

# listed misses
set failed {{"ss_hot sample 8" "ss_hot sample 8 differs"} {"tt_cold sample 2" "tt_cold sample 2 differs"}}
passes "every failure listed as a miss" {
    lassign [tmc_agreement::sort_misses $failed {"tt_cold sample 2" "ss_hot sample 8"}] misses unlisted stale
    if {[llength $misses] != 2 || [llength $unlisted] != 0 || [llength $stale] != 0} {
        error "misses $misses, unlisted $unlisted, stale $stale"
    }
}
passes "a failure that is not listed" {
    lassign [tmc_agreement::sort_misses $failed {"ss_hot sample 8"}] misses unlisted stale
    if {$unlisted ne "{tt_cold sample 2 differs}"} {
        error "unlisted $unlisted"
    }
}
passes "a listed miss that agrees" {
    lassign [tmc_agreement::sort_misses $failed {"ss_hot sample 8" "tt_cold sample 2" "ss_hot sample 3"}] misses unlisted stale
    if {[llength $stale] != 1 || ![string match "ss_hot sample 3 *" [lindex $stale 0]]} {
        error "stale $stale"
    }
}
passes "miss rows read from a pending list" {
    set listed [tmc_agreement::listed $cases/agreement_pending.txt]
    if {$listed ne {{ss_hot sample 8} {tt_cold sample 2}}} {
        error "read $listed"
    }
}
fails "a garbled miss row" {can't read the miss row: *} {
    tmc_agreement::listed $cases/agreement_pending_garbled.txt
}
fails "a missing pending list" {*} {
    tmc_agreement::listed $cases/no_such_pending.txt
}

# cores
passes "--jobs 3 gives 3 cores" {
    if {[tmc_agreement::jobs {--jobs 3}] != 3} {error "not 3"}
}
fails "--jobs 0 is refused" {--jobs must be a positive integer, not '0'} {
    tmc_agreement::jobs {--jobs 0}
}

finish
