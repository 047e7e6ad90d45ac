# Energy bench on a cell that does not repeat its cycle

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

set drifting ""
passes "drifting tail: the bench runs" {
    set drifting [bench_log energy tests/cases/drifting_node.spice build/tests/energy_drift]
}
passes "drifting tail: no energy printed" {
    if {$drifting eq ""} {error "no run log"}
    if {[llength [figures $drifting energy_fj]] > 0} {error "the bench printed an energy"}
}
passes "drifting tail: the drift of the tail is reported for both inputs" {
    set found [regexp -all -inline -line {^energy: (\S+) drifted (\S+) mV over the last cycle.*$} $drifting]
    if {[llength $found] != 6} {error "expected two drift lines, found [expr {[llength $found] / 3}]"}
    foreach {line net drift} $found {
        if {$net ne "xdut.tail"} {error "reported $net"}
        if {![string is double -strict $drift] || abs($drift) <= 10} {error "reported a drift of $drift mV"}
        puts "     $line"
    }
}
passes "drifting tail: the bench says it gives no figure" {
    if {![regexp -line {^energy: no figure} $drifting]} {error "no line saying so"}
}

# the real schematic repeats its cycle and gets a figure
set real ""
passes "real schematic: the bench runs" {
    set real [bench_log energy build/netlist/sense_amp.spice build/tests/energy_real]
}
passes "real schematic: energy printed" {
    set energy [figures $real energy_fj]
    if {[llength $energy] != 1} {error "expected one energy_fj, found [llength $energy]"}
    puts "     energy_fj = [lindex $energy 0]"
}
passes "real schematic: no drift reported" {
    if {$real eq ""} {error "no run log"}
    if {[regexp -line {^energy: .* drifted .*$} $real line]} {error $line}
}
passes "real schematic: SAE charge printed for both inputs" {
    if {[llength [figures $real q_sae]] != 2} {error "expected two q_sae values"}
}

finish
