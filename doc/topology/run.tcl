# Run every bench of the topology study on one candidate

# Usage: tclsh doc/topology/run.tcl NAME [JOBS] [screen]
# Runs, on doc/topology/NAME.spice at schematic level:
#   offset        40 samples at each of the seven corners
#   energy_study  at tt, tt_cold and tt_hot
#   delay         at each of the seven corners
#   back_to_back  at each of the seven corners
# With "screen" it runs only energy_study at tt_hot, back_to_back at tt_hot,
# ss_cold and ss_hot, and delay at ss_cold and ss_hot, which sort out most
# candidates in a few seconds.
# Each bench's runs go to build/topology/NAME/BENCH/CORNER; summary.tcl reads them.
# A bench that signoff sim cannot finish stops the run with exit 1.

if {$argc < 1 || $argc > 3 || ($argc == 3 && [lindex $argv 2] ne "screen")} {
    puts stderr "usage: tclsh doc/topology/run.tcl NAME \[JOBS\] \[screen\]"
    exit 2
}
lassign $argv name jobs screen
if {$jobs eq ""} {
    set jobs [exec nproc]
}
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set netlist doc/topology/$name.spice
if {![file exists $netlist]} {
    # a scan point of make_candidates.tcl --scan
    set netlist build/topology/scan/$name.spice
}
if {![file exists $netlist]} {
    puts stderr "no doc/topology/$name.spice or $netlist; write it with doc/topology/make_candidates.tcl"
    exit 1
}
if {![file exists build/topology/energy.spice]} {
    puts stderr "no build/topology/energy.spice; run doc/topology/make_energy_deck.tcl"
    exit 1
}

set corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
set runs {}
foreach corner $corners {
    lappend runs [list offset $corner 40]
    lappend runs [list delay $corner 0]
    lappend runs [list back_to_back $corner 0]
}
foreach corner {tt tt_cold tt_hot} {
    lappend runs [list energy_study $corner 0]
}

if {$screen eq "screen"} {
    set runs {
        {energy_study tt_hot 0} {back_to_back tt_hot 0} {back_to_back ss_cold 0}
        {back_to_back ss_hot 0} {delay ss_cold 0} {delay ss_hot 0}
    }
}

foreach run $runs {
    lassign $run bench corner samples
    set out build/topology/$name/$bench/$corner
    file mkdir [file dirname $out]
    file delete -force $out
    set command [list signoff sim doc/topology/study.toml $bench --schematic \
        -D schematic=$netlist --corner $corner -j $jobs --out $out]
    if {$samples > 0} {
        lappend command --samples $samples
    }
    puts "$name: $bench at $corner"
    if {[catch {exec {*}$command > $out.log 2>@1} message]} {
        # signoff sim exits non-zero when a row is not met; only a missing
        # spec folder means that it did not run
        if {![file isdirectory $out/spec/$bench]} {
            puts stderr "signoff sim did not run $bench at $corner: $message"
            exit 1
        }
    }
}
puts "$name: done; tclsh doc/topology/summary.tcl $name prints its figures"
