# Mismatch coefficients against the kit

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]
source [file join $root sizing characterise.tcl]

set cases [file join $here cases]
set work [file join $root build tests coefficients]
file delete -force $work
file mkdir $work

set kit_values [sizing::coefficients [sizing::model_folder sky130A]]
set nfet [dict get $kit_values nfet_01v8_lvt]
set pfet [dict get $kit_values pfet_01v8_lvt]

# Comparison at the edges of the window
foreach {device kit_value} [list nfet_01v8_lvt $nfet pfet_01v8_lvt $pfet] {
    passes "$device: 1.099 times the kit passes" {
        near [sizing::coefficient::judge [expr {1.099 * $kit_value}] $kit_value] 1.099
    }
    fails "$device: 1.101 times the kit fails" "*is 1.101 times the kit's*outside 1 +- 0.10" {
        sizing::coefficient::judge [expr {1.101 * $kit_value}] $kit_value
    }
    passes "$device: 0.901 times the kit passes" {
        near [sizing::coefficient::judge [expr {0.901 * $kit_value}] $kit_value] 0.901
    }
    fails "$device: 0.899 times the kit fails" "*is 0.899 times the kit's*outside 1 +- 0.10" {
        sizing::coefficient::judge [expr {0.899 * $kit_value}] $kit_value
    }
    fails "$device: a kit value twice the kit's fails" "*is 0.500 times the kit's*" {
        sizing::coefficient::judge $kit_value [expr {2.0 * $kit_value}]
    }
}
fails "a zero coefficient fails" "the measured coefficient '0.0' is not a positive number" {
    sizing::coefficient::judge 0.0 $nfet
}
fails "a coefficient that is not a number fails" "the measured coefficient 'nan' is not a positive number" {
    sizing::coefficient::judge nan $nfet
}

# Sample lists from hand-made logs
passes "a good log gives its 4 samples and their sigma" {
    set text [sizing::coefficient::log_text [file join $cases coefficient_good.log]]
    if {[sizing::coefficient::ngspice_error $text] ne ""} {error "an error was found in a good log"}
    set figures [sizing::coefficient::measure [sizing::coefficient::samples $text dvgs 4] 1.0 0.5]
    near [dict get $figures sigma] 7.335150004 1e-6
    near [dict get $figures coefficient] 3.667575002 1e-6
}
fails "a missing log fails" "run log * is missing" {
    sizing::coefficient::log_text [file join $cases coefficient_absent.log]
}
fails "a log without samples fails" "found 0 dvgs samples, expected 4" {
    sizing::coefficient::samples [sizing::coefficient::log_text [file join $cases coefficient_none.log]] dvgs 4
}
fails "a log with fewer samples than asked fails" "found 3 dvgs samples, expected 4" {
    sizing::coefficient::samples [sizing::coefficient::log_text [file join $cases coefficient_short.log]] dvgs 4
}
fails "a garbled sample line fails" "can't read the sample line: dvgs = -1.530826256e-0x2" {
    sizing::coefficient::samples [sizing::coefficient::log_text [file join $cases coefficient_garbled.log]] dvgs 4
}
passes "an ngspice error in a log is found" {
    set line [sizing::coefficient::ngspice_error [sizing::coefficient::log_text [file join $cases coefficient_error.log]]]
    if {$line ne "Fatal: Pclm = -0.0189306 is not positive."} {error "found '$line'"}
}
fails "one sample is too few for a sigma" "a deviation needs at least 2 samples, got 1" {
    sizing::coefficient::measure {0.01} 1.0 0.5
}

# Checks that can't run
fails "a kit that is not there fails" "no kit nokit under PDK_ROOT*" {
    sizing::characterise::header nokit "nokit pair"
}
passes "a kit without its model files fails" {
    set empty [file join $work empty_pdk]
    file mkdir [file join $empty sky130A libs.tech combined continuous]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $empty
    set code [catch {sizing::characterise::header sky130A "sky130A pair"} message]
    set env(PDK_ROOT) $saved
    if {!$code || ![string match "kit file * is missing" $message]} {error "header gave '$message'"}
    puts "     $message"
}
passes "the script fails without ngspice" {
    set empty [file join $work empty_path]
    file mkdir $empty
    set code [catch {exec env PATH=$empty [info nameofexecutable] [file join $root sizing characterise.tcl] \
        nfet_01v8_lvt 2>@1} output]
    if {!$code} {error "the script passed: $output"}
    if {![regexp -line {^FAIL nfet_01v8_lvt: ngspice is not on the PATH$} $output]} {error "the script said: $output"}
    puts "     [lindex [regexp -all -inline -line {^FAIL.*$} $output] 0]"
}

# Same seed, same draw
proc pair_sample {folder seed} {
    set deck [sizing::characterise::pair_deck sky130A nfet_01v8_lvt [list $seed] 1.0 0.5 1]
    set text [sizing::characterise::run $folder $deck [sizing::characterise::spiceinit sky130A $seed]]
    return [lindex [sizing::coefficient::samples $text dvgs 1] 0]
}
passes "one sample run twice gives the same dVgs" {
    puts "     running seed 7 twice and seed 8 once"
    set first [pair_sample [file join $work repeat_a] 7]
    set second [pair_sample [file join $work repeat_b] 7]
    set other [pair_sample [file join $work repeat_c] 8]
    puts "     seed 7: $first and $second V, seed 8: $other V"
    if {$first ne $second} {error "seed 7 gave $first and then $second"}
    if {$first == $other} {error "seeds 7 and 8 gave the same dVgs, so the seed does not reach the draw"}
}
passes "a device current is unchanged across two resets with the same seed" {
    puts "     running setseed 5, reset twice, then setseed 6"
    set deck [sizing::characterise::header sky130A "reset"]
    append deck [sizing::slurp [file join $cases coefficient_reset.spice]]
    set text [sizing::characterise::run [file join $work reset] $deck [sizing::characterise::spiceinit sky130A 5]]
    lassign [sizing::coefficient::samples $text current 3] first second other
    puts "     seed 5: $first and $second A, seed 6: $other A"
    if {$first ne $second} {error "the current moved from $first to $second A"}
    if {$first == $other} {error "seeds 5 and 6 gave the same current, so the seed does not reach the draw"}
}

# Multi-finger device from an empty HOME
passes "nf=4 pair runs with the run folder's .spiceinit and an empty HOME" {
    set fingers [sizing::characterise::pair_deck sky130A nfet_01v8_lvt {1 2} 4 0.35 4]
    set folder [file join $work fingers]
    set channel [sizing::characterise::start $folder $fingers [sizing::characterise::spiceinit sky130A 1]]
    set home [file join $folder home]
    set found [concat [glob -nocomplain -directory $home *] [glob -nocomplain -directory $home -types hidden *]]
    set text [sizing::characterise::collect $folder $channel]
    set found [lsearch -all -inline -not -regexp $found {/\.\.?$}]
    if {[llength $found] > 0} {error "HOME was not empty: $found"}
    if {![regexp -line {^Note: Compatibility modes selected: hs a} $text]} {error "ngspice did not select hsa"}
    puts "     dVgs [join [sizing::coefficient::samples $text dvgs 2] { and }] V"
}
fails "nf=4 pair without the kit's init lines fails" "ngspice reported an error*" {
    set fingers [sizing::characterise::pair_deck sky130A nfet_01v8_lvt {1 2} 4 0.35 4]
    sizing::characterise::run [file join $work fingers_bare] $fingers "set rndseed=1\nset num_threads=1\n"
}

# Full characterisation
set measured {}
passes "the characterisation of both devices agrees with the kit" {
    puts "     running tclsh sizing/characterise.tcl"
    set code [catch {exec [info nameofexecutable] [file join $root sizing characterise.tcl] 2>@1} output]
    foreach line [split $output \n] {
        if {$line eq "child process exited abnormally"} {
            continue
        }
        puts "     $line"
        if {[regexp {^(\S+): \d+ samples, threshold difference sigma \S+ mV, coefficient (\S+) mV um} $line -> device value]} {
            dict set measured $device $value
        }
    }
    if {$code} {error [join [regexp -all -inline -line {^FAIL \S+: .*$} $output] "; "]}
}
passes "the measured coefficients fail against twice the kit's" {
    if {[dict size $measured] != 2} {error "the characterisation printed [dict size $measured] coefficients, expected 2"}
    dict for {device value} $measured {
        if {![catch {sizing::coefficient::judge $value [expr {2.0 * [dict get $kit_values $device]}]} message]} {
            error "$device: $value mV um passed against twice the kit's value"
        }
        puts "     $device: $message"
    }
}

finish
