# Mismatch coefficient from Monte Carlo samples

source [file join [file dirname [info script]] kit.tcl]

namespace eval sizing::coefficient {
    variable tolerance 0.10
}

# Read a run log, failing when it is absent
proc sizing::coefficient::log_text {path} {
    if {![file exists $path]} {
        error "run log $path is missing"
    }
    return [sizing::slurp $path]
}

# Return the first line in which ngspice reports an error, or an empty string
proc sizing::coefficient::ngspice_error {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|warning from checkvalid} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Read the numbers printed as NAME = NUMBER, requiring exactly count of them
proc sizing::coefficient::samples {text name count} {
    set values {}
    foreach line [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text] {
        if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "can't read the sample line: [string trim $line]"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "found [llength $values] $name samples, expected $count"
    }
    return $values
}

# Sample standard deviation
proc sizing::coefficient::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs at least 2 samples, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Pair sigma (mV) and coefficient (mV um) from pair differences in V
proc sizing::coefficient::measure {differences width length} {
    set sigma [expr {1000.0 * [sizing::coefficient::deviation $differences]}]
    set coefficient [expr {$sigma * sqrt($width * $length) / sqrt(2.0)}]
    return [dict create sigma $sigma coefficient $coefficient]
}

# Ratio of a measured coefficient to the kit's, failing outside the tolerance
proc sizing::coefficient::judge {measured kit} {
    variable tolerance
    foreach {label value} [list measured $measured kit $kit] {
        if {[catch {expr {$value > 0 && $value < 1e300}} positive] || !$positive} {
            error "the $label coefficient '$value' is not a positive number"
        }
    }
    set ratio [expr {$measured / $kit}]
    if {abs($ratio - 1.0) > $tolerance} {
        error [format "measured coefficient %.3f mV um is %.3f times the kit's %.3f mV um, outside 1 +- %.2f" \
            $measured $ratio $kit $tolerance]
    }
    return $ratio
}
