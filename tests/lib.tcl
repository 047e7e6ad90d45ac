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

proc finish {} {
    set passed [expr {$::tmc_test_count - $::tmc_test_failed}]
    puts "$passed passed, $::tmc_test_failed failed"
    exit [expr {$::tmc_test_failed > 0}]
}
