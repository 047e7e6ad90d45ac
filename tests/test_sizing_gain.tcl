# Referral gain of the input pair against a hand calculation

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/lib.tcl
source sizing/gains.tcl

# A source in series with an input device's gate adds straight to the input
# difference, so by hand the input pair's gain is exactly 1. A factor of 2 or
# a gate stepped on the wrong device would show here.
passes "input pair gain at tt is 1" {
    set text [sizing::slurp build/netlist/sense_amp.spice]
    set gains [sizing::gains signoff/sense_amp.toml $text XMIN1 tt 1 build/tests/sizing_gain 10.0 {5.0}]
    set gain [dict get $gains XMIN1 tt]
    puts "     measured $gain"
    near $gain 1.0 0.01
}

# The equaliser is off while SAE is high and joins X and XB alike while it is
# low, so its threshold moves neither side against the other
passes "equaliser has no gain at tt" {
    set text [sizing::slurp build/netlist/sense_amp.spice]
    set gains [sizing::gains signoff/sense_amp.toml $text XMEQ tt 1 build/tests/sizing_gain 10.0 {5.0}]
    set gain [dict get $gains XMEQ tt]
    puts "     measured $gain"
    if {$gain > 0.01} {
        error "gain $gain"
    }
}

finish
