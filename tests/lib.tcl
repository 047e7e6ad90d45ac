# Small assertion helpers for the own tests

set ::tmc_test_failed 0
set ::tmc_test_count 0

# Run a script that must return normally
proc passes {name script} {
    incr ::tmc_test_count
    if {[catch {uplevel 1 $script} message]} {
        puts "FAIL $name: $message"
        incr ::tmc_test_failed
    } else {
        puts "ok   $name"
    }
}

# Run a script that must fail with a message matching the pattern
proc fails {name pattern script} {
    incr ::tmc_test_count
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: no error, returned $message"
        incr ::tmc_test_failed
    } elseif {![string match $pattern $message]} {
        puts "FAIL $name: error '$message' does not match '$pattern'"
        incr ::tmc_test_failed
    } else {
        puts "ok   $name ($message)"
    }
}

# Compare two numbers within a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "$value is not $expected"
    }
    return $value
}

# Run a bench at tt on a schematic without mismatch and return its run log
proc bench_log {bench schematic out {config signoff/sense_amp.toml}} {
    file delete -force $out
    puts "running the $bench bench on $schematic"
    catch {exec signoff sim $config $bench --schematic --corner tt --samples 0 -j 1 \
        -D schematic=$schematic --out $out 2>@1} output
    set log $out/spec/$bench/tt/run.log
    if {![file exists $log]} {
        error "no run log $log; signoff said: $output"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text error_line]} {
        error "ngspice reported an error in $log: $error_line"
    }
    return $text
}

# Read every number printed under a name, failing on a garbled one
# A measure line may go on after its value with the interval it covers.
proc figures {log name} {
    set values {}
    foreach line [regexp -all -inline -line "^$name\\s*=.*\$" $log] {
        if {![regexp "^$name\\s*=\\s*(\\S+)" $line -> value] || ![string is double -strict $value]} {
            error "can't read $line"
        }
        lappend values $value
    }
    return $values
}

# Read the one number printed under a name, failing when it is absent or repeated
proc figure {log name} {
    set values [figures $log $name]
    if {[llength $values] != 1} {
        error "expected one $name line, found [llength $values]"
    }
    return [lindex $values 0]
}

proc finish {} {
    set passed [expr {$::tmc_test_count - $::tmc_test_failed}]
    puts "$passed passed, $::tmc_test_failed failed"
    exit [expr {$::tmc_test_failed > 0}]
}
