# Tests of the SAE charge check and the extracted netlist reader

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here .. checks sae_charge.tcl]
set cases [file join $here cases]

# expected gate capacitance of n 2 x 0.5 and p 1 x 0.35 on SAE
set devices [tmc_netlist::devices $cases/sae_devices.spice]
passes "reads three transistors and a continued card" {
    if {[llength $devices] != 3} {error "found [llength $devices]"}
}
passes "gate capacitance on SAE" {
    near [tmc_sae::gate_cap $devices SAE] [expr {8.325 * 1.0 + 0.479 * 2 + 8.164 * 0.35 + 0.040 * 1}]
}
passes "wiring capacitance on SAE" {near [tmc_netlist::wiring_cap $cases/sae_devices.spice SAE] 1.25}
fails "a net without capacitors" "no capacitor on net OUT*" {tmc_netlist::wiring_cap $cases/sae_devices.spice OUT}
fails "a net that is not in the netlist" "no capacitor on net NOSUCH*" {tmc_netlist::wiring_cap $cases/sae_devices.spice NOSUCH}
passes "continued capacitor card" {near [tmc_netlist::wiring_cap $cases/continued_cap.spice SAE] 0.5}
fails "garbled capacitor value" "can't read the capacitance*" {tmc_netlist::wiring_cap $cases/garbled_cap.spice SAE}
fails "no gate on the net" "no transistor*" {tmc_sae::gate_cap $devices NOSUCH}
fails "garbled transistor card" "can't read the transistor card*" {tmc_netlist::devices $cases/garbled_card.spice}
fails "missing netlist file" "*no such file*" {tmc_netlist::devices $cases/absent.spice}

# judging: 10 fF at 1 V expects 10 fC, within 35 %
passes "ratio just inside above" {tmc_sae::judge {13.49} 10.0 1.0}
fails "ratio just past above" "*outside*" {tmc_sae::judge {13.51} 10.0 1.0}
passes "ratio just inside below" {tmc_sae::judge {6.51} 10.0 1.0}
fails "ratio just past below" "*outside*" {tmc_sae::judge {6.49} 10.0 1.0}
passes "ratio just inside above after one just inside below" {tmc_sae::judge {6.51 13.49} 10.0 1.0}
fails "ratio just past above after one just inside below" "*outside*" {tmc_sae::judge {6.51 13.51} 10.0 1.0}
fails "ratio just past below after one just inside above" "*outside*" {tmc_sae::judge {13.49 6.49} 10.0 1.0}
fails "factor of 2 high" "*outside*" {tmc_sae::judge {20.0 20.0} 10.0 1.0}
fails "factor of 2 low" "*outside*" {tmc_sae::judge {5.0 5.0} 10.0 1.0}
passes "worst of two, high value first" {near [tmc_sae::judge {13.0 9.0} 10.0 1.0] 1.3}
passes "worst of two, high value second" {near [tmc_sae::judge {9.0 13.0} 10.0 1.0] 1.3}
fails "bad polarity after a good one" "*outside*" {tmc_sae::judge {10.0 14.0} 10.0 1.0}
fails "bad polarity before a good one" "*outside*" {tmc_sae::judge {14.0 10.0} 10.0 1.0}
fails "no charge" "no SAE charge*" {tmc_sae::judge {} 10.0 1.0}
fails "charge not a number" "*not a number" {tmc_sae::judge {nan} 10.0 1.0}
fails "negative charge after a good one" "*not positive*" {tmc_sae::judge {10 -10} 10.0 1.0}
fails "negative charge before a good one" "*not positive*" {tmc_sae::judge {-10 10} 10.0 1.0}
fails "zero charge" "*not positive*" {tmc_sae::judge {0} 10.0 1.0}

# run logs
passes "two charges read in fC" {
    set charges [tmc_sae::charges $cases/sae_log_good.log]
    near [lindex $charges 0] 5.1
    near [lindex $charges 1] 5.3
}
fails "missing log" "*missing" {tmc_sae::charges $cases/absent.log}
fails "garbled log" "can't read q_sae*" {tmc_sae::charges $cases/sae_log_garbled.log}
fails "one polarity only" "expected two*" {tmc_sae::charges $cases/sae_log_one.log}

# freshness of the extracted netlist, in a scratch tree
set tree [file join [pwd] build tests netlist_tree]
file delete -force $tree
file mkdir $tree/build/gds $tree/build/netlist $tree/build/extracted
proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
write $tree/build/gds/sense_amp.gds layout
write $tree/build/netlist/sense_amp.spice schematic
fails "missing extracted netlist" "*missing; run make extract" {tmc_netlist::fresh sense_amp $tree}
write $tree/build/extracted/sense_amp.spice ".subckt sense_amp BL BLB\n.ends"
set now [clock seconds]
file mtime $tree/build/gds/sense_amp.gds [expr {$now - 20}]
file mtime $tree/build/netlist/sense_amp.spice [expr {$now - 20}]
file mtime $tree/build/extracted/sense_amp.spice [expr {$now - 10}]
passes "fresh extracted netlist" {tmc_netlist::fresh sense_amp $tree}
file mtime $tree/build/gds/sense_amp.gds $now
fails "netlist older than the layout" "*older than*gds*" {tmc_netlist::fresh sense_amp $tree}
file mtime $tree/build/gds/sense_amp.gds [expr {$now - 20}]
file mtime $tree/build/netlist/sense_amp.spice $now
fails "netlist older than the schematic" "*older than*netlist*" {tmc_netlist::fresh sense_amp $tree}
file mtime $tree/build/netlist/sense_amp.spice [expr {$now - 20}]
write $tree/build/extracted/sense_amp.spice "garbage"
file mtime $tree/build/extracted/sense_amp.spice $now
fails "netlist without the cell" "*has no .subckt sense_amp" {tmc_netlist::fresh sense_amp $tree}
file delete $tree/build/gds/sense_amp.gds
fails "layout missing" "*gds is missing*" {tmc_netlist::fresh sense_amp $tree}

finish
