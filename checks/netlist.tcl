# Extracted netlist access

namespace eval tmc_netlist {}

# Read a whole file, failing with what it is when it is missing
proc tmc_netlist::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read a netlist with its continuation lines joined to their cards
proc tmc_netlist::cards {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return $text
}

# Return the path of a cell's extracted netlist, or fail when it is missing,
# holds no subcircuit of the cell, or is older than the layout or schematic
# it was extracted from.
proc tmc_netlist::fresh {cell {root .}} {
    set path [file join $root build extracted $cell.spice]
    if {![file exists $path]} {
        error "extracted netlist $path is missing; run make extract"
    }
    set sources [list [file join $root build gds $cell.gds] [file join $root build netlist $cell.spice]]
    foreach source $sources {
        if {![file exists $source]} {
            error "$source is missing, so $path can't be dated; run make"
        }
        if {[file mtime $source] > [file mtime $path]} {
            error "extracted netlist $path is older than $source; run make extract"
        }
    }
    set text [tmc_netlist::cards $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
        error "extracted netlist $path has no .subckt $cell"
    }
    return $path
}

# Split the words of a card after its name into nodes and a dict of its
# parameters, with lower-case keys
proc tmc_netlist::fields {words} {
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    list $nodes $params
}

# Read the transistors of a netlist as a list of dicts with the keys name,
# d, g, s, b, model, w and l (um). A card that can't be read fails.
proc tmc_netlist::devices {path} {
    set text [tmc_netlist::cards $path]

    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        if {![regexp -nocase {^[xm]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign [tmc_netlist::fields $words] nodes params
        set model [lindex $nodes end]
        if {![string match -nocase *fet* $model]} {
            continue
        }
        if {[llength $nodes] != 5 || ![dict exists $params w] || ![dict exists $params l]} {
            error "can't read the transistor card: $line"
        }
        lassign $nodes d g s b
        set w [tmc_netlist::number [dict get $params w] $line]
        set l [tmc_netlist::number [dict get $params l] $line]
        set mult 1
        foreach key {m mult} {
            if {[dict exists $params $key]} {
                set mult [expr {$mult * [tmc_netlist::number [dict get $params $key] $line]}]
            }
        }
        lappend devices [dict create name [lindex $words 0] d $d g $g s $s b $b \
            model $model w [expr {$w * $mult}] l $l]
    }
    if {[llength $devices] == 0} {
        error "no transistor found in $path"
    }
    return $devices
}

# Convert a SPICE number in um (plain, or with a u or n suffix) to um.
proc tmc_netlist::number {word line} {
    if {[regexp -nocase {^([-+0-9.eE]+)(u|n)?$} $word -> value unit]} {
        if {![string is double -strict $value]} {
            error "can't read the number $word in: $line"
        }
        switch -nocase -- $unit {
            n {return [expr {$value / 1000.0}]}
            default {return $value}
        }
    }
    error "can't read the number $word in: $line"
}

# Sum the capacitors (fF) that have one terminal on the net
# An extracted net always carries some wiring, so a net with no capacitor
# fails rather than reading as 0 fF.
proc tmc_netlist::wiring_cap {path net} {
    set text [tmc_netlist::cards $path]
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "can't read the capacitor card: $line"
        }
        lassign $words - a b value
        set on [expr {[string equal -nocase $a $net] + [string equal -nocase $b $net]}]
        if {$on != 1} {
            continue
        }
        if {![regexp -nocase {^([-+0-9.eE]+)(f)?$} $value -> number unit] || ![string is double -strict $number]} {
            error "can't read the capacitance in: $line"
        }
        set total [expr {$total + ($unit eq "" ? $number * 1e15 : $number)}]
        incr found
    }
    if {$found == 0} {
        error "no capacitor on net $net in $path"
    }
    return $total
}
