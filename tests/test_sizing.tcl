# Sizing procedure logic

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/lib.tcl
source sizing/sizing.tcl
source sizing/gains.tcl

# Sigma target of the offset row
passes "target of the 40 mV row" {
    near [sizing::target_sigma 40.0 3.0 40] [expr {37.0 / (3.0 * (1.0 + 1.0 / sqrt(78.0)))}]
}
fails "systematic budget as large as the row" "*leaves nothing*" {
    sizing::target_sigma 40.0 40.0 40
}
fails "one sample" "*two samples*" {
    sizing::target_sigma 40.0 3.0 1
}
fails "garbled limit" "not a number*" {
    sizing::target_sigma 40mV 3.0 40
}

# Two pairs whose sigma at 1 um2 each is sqrt(2) 5.456 (1, 0.5)
set groups {
    input {gain 1.0 coefficient 5.456}
    latch {gain 0.5 coefficient 5.456}
}
set areas {input 1.0 latch 1.0}
set sigma [expr {sqrt(2.0) * 5.456 * sqrt(1.25)}]

passes "sigma of given areas" {
    near [sizing::predict $groups $areas] $sigma
}
passes "target just inside what the areas allow" {
    sizing::check_area $groups $areas [expr {$sigma * 1.001}]
}
fails "target just past what the areas allow" "*over the*target" {
    sizing::check_area $groups $areas [expr {$sigma * 0.999}]
}
fails "target just past with the fixed devices" "*over the*target" {
    sizing::check_area $groups $areas [expr {$sigma * 1.001}] 0.5
}

# Least total area at a target, against the Lagrange split by hand
# With weights sqrt(2) k g of 7.716 and 3.858, S = 11.574 and a 10 mV target,
# the areas are 7.716 * 11.574 / 100 and 3.858 * 11.574 / 100.
passes "split by hand" {
    set split [sizing::share_area $groups 10.0]
    near [dict get $split input] [expr {sqrt(2.0) * 5.456 * sqrt(2.0) * 5.456 * 1.5 / 100.0}] 1e-6
    near [dict get $split latch] [expr {sqrt(2.0) * 5.456 * 0.5 * sqrt(2.0) * 5.456 * 1.5 / 100.0}] 1e-6
    near [sizing::predict $groups $split] 10.0 1e-9
}
passes "split is no larger than an equal split" {
    set split [sizing::share_area $groups 10.0]
    set total [expr {[dict get $split input] + [dict get $split latch]}]
    set each [expr {2.0 * 5.456 * 5.456 * 1.25 / 100.0}]
    if {$total > 2 * $each} {
        error "split $total against equal $each each"
    }
}
fails "fixed devices over the target" "*leaves nothing*" {
    sizing::share_area $groups 10.0 10.5
}
fails "missing gain" "*no number for gain" {
    sizing::share_area {input {coefficient 5.456}} 10.0
}
fails "garbled coefficient" "*no number for coefficient" {
    sizing::share_area {input {gain 1.0 coefficient five}} 10.0
}

# Dominant pair with unequal gains in both orders
passes "dominant pair listed first" {
    if {[sizing::dominant {a {gain 0.9 coefficient 5.456} b {gain 0.3 coefficient 5.456}}] ne "a"} {
        error "picked b"
    }
}
passes "dominant pair listed last" {
    if {[sizing::dominant {b {gain 0.3 coefficient 5.456} a {gain 0.9 coefficient 5.456}}] ne "a"} {
        error "picked b"
    }
}
passes "dominant pair by coefficient" {
    if {[sizing::dominant {n {gain 0.6 coefficient 5.456} p {gain 0.5 coefficient 10.89}}] ne "p"} {
        error "picked n"
    }
}

# Finger widths on the grid
passes "width rounds up to the grid" {
    if {[sizing::width 1.001 4 0.25 0.42] ne "1.005"} {
        error "got [sizing::width 1.001 4 0.25 0.42]"
    }
}
passes "width at an exact grid value" {
    if {[sizing::width 1.0 4 0.25 0.42] ne "1.000"} {
        error "got [sizing::width 1.0 4 0.25 0.42]"
    }
}
passes "width held at the minimum" {
    if {[sizing::width 0.1 4 0.25 0.42] ne "0.420"} {
        error "got [sizing::width 0.1 4 0.25 0.42]"
    }
}

# Kit coefficients
set kit [sizing::model_folder sky130A]
passes "coefficients from the kit" {
    set found [sizing::coefficients $kit]
    near [dict get $found nfet_01v8_lvt] 5.456 1e-6
    near [dict get $found pfet_01v8_lvt] 10.89 1e-6
}
fails "kit that is not on the machine" "no kit nokit*" {
    sizing::model_folder nokit
}
fails "missing model file" "cannot read*models_global.spice" {
    sizing::coefficients tests/cases/sizing_no_models
}
fails "garbled coefficient in the model file" "cannot read sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*" {
    sizing::coefficients tests/cases/sizing_garbled_models
}
fails "model that scales the coefficient another way" "*does not scale*" {
    sizing::coefficients tests/cases/sizing_other_scaling
}

# The whole procedure stops on bad kit input before it simulates
proc derive {args} {
    if {![catch {exec tclsh sizing/derive.tcl --check --jobs 1 {*}$args 2>@1} output]} {
        error "derive.tcl passed: $output"
    }
    regsub -line {^child process exited abnormally$} $output {} output
    error [lindex [split [string trim $output] \n] end]
}
fails "derive with a kit that is not on the machine" "*no kit nokit*" {
    derive --kit nokit
}
fails "derive with a garbled model file" "*cannot read sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*" {
    derive --models tests/cases/sizing_garbled_models
}

# Netlist edits of the referral runs
set netlist "* test\n.subckt cell A B\nXM1 D A S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=4 ad=1\n+ pd=2\nXM2 D2 B S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=4\n.ends"
passes "gate step in series" {
    set text [sizing::shift_gate $netlist XM1 10.0]
    if {![regexp -line {^XM1 D A_SHIFTED S } $text] || ![regexp -line {^VSHIFT A_SHIFTED A 0.01$} $text]} {
        error "got $text"
    }
}
passes "resize one instance" {
    set text [sizing::resize $netlist {XM2 {2.4 0.25 4}}]
    if {![regexp -line {^XM2 .* L=0.25 W=2.4 nf=4$} $text] || ![regexp -line {^XM1 .* L=0.35 W=4 nf=4 } $text]} {
        error "got $text"
    }
}
fails "step on a missing instance" "no instance XM9*" {
    sizing::shift_gate $netlist XM9 10.0
}
fails "resize a missing instance" "no instance XM9*" {
    sizing::resize $netlist {XM9 {1 1 1}}
}

finish
