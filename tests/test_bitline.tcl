# Bitline load of the kickback bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Run the kickback bench at tt with more options for signoff sim
proc kickback_log {schematic out args} {
    file delete -force $out
    puts [string trimright "running the kickback bench on $schematic [join $args]"]
    catch {exec signoff sim signoff/sense_amp.toml kickback --schematic --corner tt --samples 0 -j 1 \
        -D schematic=$schematic --out $out {*}$args 2>@1} output
    set logs [glob -nocomplain $out/spec/kickback/tt*/run.log]
    if {[llength $logs] != 1} {
        error "expected one run log under $out/spec/kickback, found [llength $logs]; signoff said: $output"
    }
    set log [lindex $logs 0]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text error_line]} {
        error "ngspice reported an error in $log: $error_line"
    }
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

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the load's parameters and the access device's geometry
set cells ""
set wire_ff ""
set device_ff ""
set hand_ff ""
passes "load: parameters and access device read" {
    set load_text [read_text benches/bitline_load.spice]
    if {![regexp -line {^\.param bitline_cells=(\d+)$} $load_text -> cells]} {
        error "no .param bitline_cells in benches/bitline_load.spice"
    }
    if {![regexp -line {^\.param bitline_wire=([0-9.]+)f$} $load_text -> wire_ff]} {
        error "no .param bitline_wire in fF in benches/bitline_load.spice"
    }
    if {![regexp -line {^XACCESS_BL bl vss q vss sky130_fd_pr__nfet_01v8 (.*)$} $load_text -> access]} {
        error "no BL access device in benches/bitline_load.spice"
    }
    foreach key {l w ad pd} {
        if {![regexp "(?:^| )$key=(\[0-9.\]+)( |\$)" $access -> $key]} {
            error "no $key on the BL access device"
        }
    }

    # hand figure of one access device on its line
    # Parameters are those of the kit's bin nshort_model.48 at tt (L 0.15 to
    # 0.18 um, W 0.42 to 0.55 um). Junctions are taken at 1.155 V, the middle
    # of the bench's fall from 1.2 V.
    if {$l < 0.15 || $l >= 0.18 || $w < 0.42 || $w >= 0.55} {
        error "access device $w/$l um is outside the bin whose parameters this calculation uses"
    }
    set bias 1.155
    set area [expr {1.35e-3 * $ad * 1e-12 * pow(1 + $bias / 0.729, -0.44)}]
    set sidewall [expr {3.67354204e-11 * ($pd - $w) * 1e-6 * pow(1 + $bias / 0.2, -9e-4)}]
    set gate_edge [expr {2.38232788e-10 * $w * 1e-6 * pow(1 + $bias / 0.95578, -0.8)}]
    set overlap [expr {(2.449068e-10 + 1.4067e-12) * $w * 1e-6}]
    set device_ff [expr {1e15 * ($area + $sidewall + $gate_edge + $overlap)}]
    set hand_ff [expr {$cells * $device_ff + $wire_ff}]
    puts [format "     %.4f fF a cell x %d cells + %.2f fF wire = %.2f fF" $device_ff $cells $wire_ff $hand_ff]
}

passes "hand figure: the load makes a 100 fF line" {
    near $hand_ff 100.0 0.005
}

# stop here without the load's parameters
if {$hand_ff eq ""} {finish}

# reading of the figure
passes "reading: a log with one bitline_ff gives it" {
    near [line_figure [read_text tests/cases/kickback_good.log] bitline_ff] 100.008 1e-6
}
fails "reading: a log without bitline_ff fails" "expected one bitline_ff line, found 0" {
    line_figure [read_text tests/cases/kickback_missing.log] bitline_ff
}
fails "reading: a garbled bitline_ff fails" "can't read bitline_ff*" {
    line_figure [read_text tests/cases/kickback_garbled.log] bitline_ff
}
fails "reading: bitline_ff = nan fails" "*not a finite number" {
    line_figure [read_text tests/cases/kickback_nan.log] bitline_ff
}

# the bench against the hand figure
# 5 % holds the hand figure's own error (the off channel's charge and the
# junctions taken at one bias) with room to spare, while a factor of 2 in
# the device part moves the line by 18 % or more and one in the wire by 32 %.
set real ""
passes "$cells cells: the bench runs" {
    set real [kickback_log build/netlist/sense_amp.spice build/tests/bitline_real]
}
set measured_ff ""
passes "$cells cells: bitline_ff within 5 % of the hand figure" {
    set measured_ff [line_figure $real bitline_ff]
    puts [format "     bitline_ff = %.3f fF, hand %.3f fF" $measured_ff $hand_ff]
    near $measured_ff $hand_ff 0.05
}
passes "$cells cells: kickback printed" {
    puts "     kickback_mv = [line_figure $real kickback_mv]"
}

# twice the cells: the device part doubles and the wire stays
set doubled ""
set doubled_cells [expr {2 * $cells}]
passes "$doubled_cells cells: the bench runs" {
    set doubled [kickback_log build/netlist/sense_amp.spice build/tests/bitline_doubled --at bitline_cells=$doubled_cells]
}
passes "$doubled_cells cells: the device part doubles within 3 %" {
    set doubled_ff [line_figure $doubled bitline_ff]
    set part [expr {$measured_ff - $wire_ff}]
    set doubled_part [expr {$doubled_ff - $wire_ff}]
    puts [format "     bitline_ff = %.3f fF, device part %.3f fF against %.3f fF" $doubled_ff $doubled_part $part]
    near [expr {$doubled_part / $part}] 2.0 0.03
}
passes "$doubled_cells cells: the added cells add the hand figure within 5 %" {
    set added_ff [expr {[line_figure $doubled bitline_ff] - $measured_ff}]
    set hand_added [expr {$cells * $device_ff}]
    puts [format "     added %.3f fF, hand %.3f fF" $added_ff $hand_added]
    near $added_ff $hand_added 0.05
}

# a stand-in that couples SAE into BL through 1 fF
# SAE's rise lifts BL by VDD x 1 fF / (1 fF + the line) and nothing else
# moves, so the bench must print that for the kickback.
set coupler ""
passes "1 fF coupler: the bench runs" {
    set coupler [kickback_log tests/cases/kickback_coupler.spice build/tests/bitline_coupler]
}
passes "1 fF coupler: kickback within 2 % of the charge sharing" {
    set line_ff [line_figure $coupler bitline_ff]
    set expected [expr {1000 * 1.2 * 1.0 / ($line_ff + 1.0)}]
    set kick [line_figure $coupler kickback_mv]
    puts [format "     kickback_mv = %.3f mV, charge sharing with %.3f fF gives %.3f mV" $kick $line_ff $expected]
    near $kick $expected 0.02
}
passes "1 fF coupler: both splits see the same lift on BL" {
    set lifts [regexp -all -inline -line {^kickback: (-?100) mV split, largest change (\S+) mV at SAE \+ \S+ ps$} $coupler]
    if {[llength $lifts] != 6} {error "expected two split lines, found [expr {[llength $lifts] / 3}]"}
    foreach {line split change} $lifts {
        puts "     $line"
        if {![string is double -strict $change] || $change <= 0} {error "BL did not rise with the $split mV split"}
    }
}

finish
