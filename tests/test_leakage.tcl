# Leakage bench against the off devices' currents

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read one figure and require a finite number
proc line_figure {log name} {
    set value [figure $log $name]
    if {[catch {expr {$value - $value}} difference] || $difference != 0} {
        error "$name = $value is not a finite number"
    }
    return $value
}

# reading of the figure
passes "reading: a log with one leakage_na gives it" {
    near [line_figure [read_text tests/cases/leakage_good.log] leakage_na] 24.991 1e-6
}
fails "reading: a log without leakage_na fails" "expected one leakage_na line, found 0" {
    line_figure [read_text tests/cases/leakage_missing.log] leakage_na
}
fails "reading: a garbled leakage_na fails" "can't read leakage_na*" {
    line_figure [read_text tests/cases/leakage_garbled.log] leakage_na
}

# the bench on the schematic
set out build/tests/leakage_real
set real ""
passes "real schematic: the bench runs" {
    set real [bench_log leakage build/netlist/sense_amp.spice $out]
}
set leakage_na ""
passes "real schematic: leakage_na is a positive current" {
    set leakage_na [line_figure $real leakage_na]
    puts "     leakage_na = $leakage_na"
    if {$leakage_na <= 0} {error "leakage_na = $leakage_na is not positive"}
}

# read every device's current at the operating point
# The bench's own deck runs again with a control block that prints each
# device's drain current, gate-source and drain-source voltages. ngspice
# gives them in the device's own sense, positive for a conducting n or p.
set folder $out/spec/leakage/tt
set devices {}
set readings {}
passes "real schematic: device currents read at the operating point" {
    foreach line [split [read_text $folder/cells.spice] "\n"] {
        if {[regexp {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\w+)} $line -> name model]} {
            lappend devices "m.xdut.[string tolower $name].m$model"
        }
    }
    if {[llength $devices] == 0} {error "no devices in $folder/cells.spice"}
    set control [list .control op]
    foreach device $devices {
        lappend control "print @$device\[id\] @$device\[vgs\] @$device\[vds\]"
    }
    lappend control .endc
    set deck [read_text $folder/run.sp]
    if {[regsub {\n\.control\n.*\n\.endc\n} $deck "\n[join $control \n]\n" deck] != 1} {
        error "no control block in $folder/run.sp"
    }
    set handle [open $folder/devices.sp w]
    puts -nonewline $handle $deck
    close $handle
    puts "     running ngspice on $folder/devices.sp with [llength $devices] devices"
    set ::env(SPICE_USERINIT_DIR) [file normalize $out/spice]
    catch {exec sh -c "cd $folder && ngspice -b devices.sp" 2>@1} output
    if {[regexp -line {^Error.*$} $output error_line]} {error "ngspice: $error_line"}
    foreach device $devices {
        foreach quantity {id vgs vds} {
            set pattern "^@[string map {. \\.} $device]\\\[$quantity\\\] = (\\S+)\$"
            if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
                error "no $quantity of $device in the ngspice output"
            }
            dict set readings $device $quantity $value
        }
    }
}

# sum the off devices that carry current from VDD
# A device counts as off when its gate is within 50 mV of its source, and as
# carrying leakage when more than half the supply stands across it. Each
# leakage path has one such device, and the others in the path are on.
# 10 % leaves room for the junction and gmin currents that the sum leaves
# out, and still catches a factor of 2 either way.
passes "real schematic: leakage_na within 10 % of the off devices' currents" {
    set hand 0.0
    foreach device $devices {
        set id [dict get $readings $device id]
        set vgs [dict get $readings $device vgs]
        set vds [dict get $readings $device vds]
        if {abs($vgs) < 0.05 && abs($vds) > 0.6} {
            set hand [expr {$hand + abs($id)}]
            puts [format "     %-45s %8.3f nA at %.3f V" $device [expr {1e9 * abs($id)}] $vds]
        }
    }
    set hand_na [expr {1e9 * $hand}]
    puts [format "     sum %.3f nA, bench %.3f nA" $hand_na $leakage_na]
    if {$hand_na <= 0} {error "no off device carries current"}
    near $leakage_na $hand_na 0.10
}

finish
