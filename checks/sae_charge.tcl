# SAE charge against the gate areas on SAE

source [file join [file dirname [info script]] netlist.tcl]

namespace eval tmc_sae {
    # Oxide capacitance (fF/um2) and gate overlap on both sides (fF/um) of the
    # kit's low-threshold models (toxe, epsrox, cgso and cgdo)
    variable cox   {n 8.325 p 8.164}
    variable cover {n 0.479 p 0.040}
    variable tolerance 0.35
}

# Gate capacitance (fF) of every transistor whose gate is on the net
proc tmc_sae::gate_cap {devices net} {
    variable cox
    variable cover
    set total 0.0
    set found 0
    foreach device $devices {
        if {![string equal -nocase [dict get $device g] $net]} {
            continue
        }
        set model [dict get $device model]
        if {[string match -nocase *nfet* $model]} {
            set type n
        } elseif {[string match -nocase *pfet* $model]} {
            set type p
        } else {
            error "no gate capacitance known for model $model"
        }
        set w [dict get $device w]
        set l [dict get $device l]
        set total [expr {$total + [dict get $cox $type] * $w * $l + [dict get $cover $type] * $w}]
        incr found
    }
    if {$found == 0} {
        error "no transistor has its gate on $net"
    }
    return $total
}

# Compare the charges that the SAE source delivered (fC, one per polarity)
# with C_SAE VDD. Returns the worst ratio; fails outside the tolerance.
proc tmc_sae::judge {charges cap vdd} {
    variable tolerance
    if {[llength $charges] == 0} {
        error "no SAE charge was measured"
    }
    set expected [expr {$cap * $vdd}]
    set worst {}
    foreach charge $charges {
        if {![string is double -strict $charge] || [catch {expr {abs($charge) < Inf}} finite] || !$finite} {
            error "SAE charge $charge is not a number"
        }
        if {$charge <= 0} {
            error "SAE charge $charge fC is not positive, so the SAE source delivered nothing while it rose"
        }
        set ratio [expr {$charge / $expected}]
        if {$worst eq "" || abs($ratio - 1.0) > abs($worst - 1.0)} {
            set worst $ratio
        }
    }
    if {$worst < 1.0 - $tolerance || $worst > 1.0 + $tolerance} {
        error [format "SAE charge %.3g fC is %.2f times C_SAE VDD = %.3g fC, outside 1 +- %.2f" \
            [expr {$worst * $expected}] $worst $expected $tolerance]
    }
    return $worst
}

# Read the q_sae values (C) that the energy bench printed in a run log
proc tmc_sae::charges {log} {
    if {![file exists $log]} {
        error "energy run log $log is missing"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set charges {}
    foreach {- value} [regexp -all -inline -line {^q_sae\s*=\s*(\S+)} $text] {
        if {![string is double -strict $value]} {
            error "can't read q_sae = $value in $log"
        }
        lappend charges [expr {$value * 1e15}]
    }
    if {[llength $charges] != 2} {
        error "expected two q_sae values in $log, found [llength $charges]"
    }
    return $charges
}

# Run the energy bench on the extracted netlist at tt and judge its SAE part
proc tmc_sae::main {} {
    set netlist [tmc_netlist::fresh sense_amp]
    set gates [tmc_sae::gate_cap [tmc_netlist::devices $netlist] SAE]
    set wiring [tmc_netlist::wiring_cap $netlist SAE]
    set cap [expr {$gates + $wiring}]
    puts [format "C_SAE of %s: %.3f fF of gates from their areas and %.3f fF of wiring" $netlist $gates $wiring]

    set out build/checks/sae_charge
    file delete -force $out
    puts "running the energy bench at tt on the extracted netlist"
    # signoff sim exits non-zero when the energy row is missed, which is not this check's
    # matter, so the run is judged by the two charges that its log must hold
    catch {exec signoff sim signoff/sense_amp.toml energy --corner tt --samples 0 -j 1 --out $out 2>@1} result
    puts $result
    set charges [tmc_sae::charges $out/spec/energy/tt/run.log]
    set ratio [tmc_sae::judge $charges $cap 1.2]
    puts [format "SAE charge %s fC, worst ratio to C_SAE VDD %.2f" [join [lmap q $charges {format %.3f $q}] " and "] $ratio]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch tmc_sae::main message]} {
        puts "FAIL: $message"
        exit 1
    }
    puts "PASS: SAE charge agrees with the gate areas"
}
