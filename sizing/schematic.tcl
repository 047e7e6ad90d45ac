# Sizes against the xschem schematic

source [file join [file dirname [info script]] kit.tcl]

# W, L and nf of each transistor instance of an xschem schematic
proc sizing::schematic_devices {path} {
    set text [sizing::slurp $path]
    set devices {}
    foreach {- symbol body} [regexp -all -inline {C \{sky130_fd_pr/([a-z0-9_]+)\.sym\}[^\{]*\{([^\}]*)\}} $text] {
        if {![regexp -line {^name=(\S+)} $body -> name]} {
            error "an instance of $symbol in $path has no name"
        }
        set values {}
        foreach key {W L nf} {
            if {![regexp -line "^$key=(\\S+)\$" $body -> value] || ![string is double -strict $value]} {
                error "instance $name in $path has no number for $key"
            }
            dict set values $key $value
        }
        dict set values symbol $symbol
        dict set devices $name $values
    }
    if {[dict size $devices] == 0} {
        error "no transistor in $path"
    }
    return $devices
}

# Fail on the first instance whose size is not the one of its sizes entry
proc sizing::compare_schematic {devices sizes instances} {
    set seen {}
    dict for {entry names} $instances {
        if {![dict exists $sizes $entry]} {
            error "the sizes have no entry $entry"
        }
        set size [dict get $sizes $entry]
        set fingers [dict get $size fingers]
        set width [expr {$fingers * [dict get $size w]}]
        set symbol [expr {[dict get $size type] eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "the schematic has no instance $name of $entry"
            }
            set device [dict get $devices $name]
            if {[dict get $device symbol] ne $symbol
                    || abs([dict get $device W] - $width) > 1e-6
                    || abs([dict get $device L] - [dict get $size l]) > 1e-6
                    || [dict get $device nf] != $fingers} {
                error [format "%s (%s) is %s W=%s L=%s nf=%s in the schematic, the sizes give %s W=%g L=%s nf=%s" \
                    $name $entry [dict get $device symbol] [dict get $device W] [dict get $device L] \
                    [dict get $device nf] $symbol $width [dict get $size l] $fingers]
            }
            lappend seen $name
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $seen} {
            error "instance $name of the schematic has no sizes entry"
        }
    }
    return [llength $seen]
}
