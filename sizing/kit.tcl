# Mismatch coefficients from the kit

namespace eval sizing {}

# Model folder of a kit under PDK_ROOT
proc sizing::model_folder {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) $kit libs.tech combined continuous]
    if {![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        error "no kit $kit under PDK_ROOT ($env(PDK_ROOT))"
    }
    if {![file isdirectory $folder]} {
        error "kit $kit has no model folder $folder"
    }
    return $folder
}

proc sizing::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Threshold mismatch coefficient of each device in mV um
# The value comes from models_global.spice. The device's card in
# models_fet.spice must divide it by sqrt(l*w*mult), so that the
# per-device sigma is the coefficient over the root of the gate area; a
# model that scales it any other way is refused.
proc sizing::coefficients {folder {devices {nfet_01v8_lvt pfet_01v8_lvt}}} {
    set global [sizing::slurp [file join $folder models_global.spice]]
    set models [sizing::slurp [file join $folder models_fet.spice]]
    set result {}
    foreach device $devices {
        set name sw_mm_vth0_sky130_fd_pr__$device
        set lines [regexp -all -inline -line "^\\+?\\s*$name\\s*=.*\$" $global]
        if {[llength $lines] != 1} {
            error "found [llength $lines] definitions of $name in models_global.spice, expected 1"
        }
        if {![regexp "$name\\s*=\\s*(\[^ ;\]+)" [lindex $lines 0] -> value]
                || ![string is double -strict $value] || $value <= 0} {
            error "cannot read $name from: [string trim [lindex $lines 0]]"
        }

        # Check the scaling in the device's own delvto
        set pattern "delvto\\s*=\\s*\\x7b\[^\\n\]*\\+${name}\\*mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,1\\.0,1\\)/sqrt\\(l\\*w\\*mult\\)"
        if {[llength [regexp -all -inline $pattern $models]] != 1} {
            error "the delvto of $device in models_fet.spice does not scale $name by 1/sqrt(l*w*mult)"
        }
        dict set result $device [expr {$value * 1000.0}]
    }
    return $result
}

# Sigma in mV of one device, or of the difference of a pair, from a coefficient
proc sizing::device_sigma {coefficient width length} {
    return [expr {$coefficient / sqrt($width * $length)}]
}

proc sizing::pair_sigma {coefficient width length} {
    return [expr {sqrt(2.0) * $coefficient / sqrt($width * $length)}]
}
