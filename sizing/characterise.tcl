# Threshold mismatch by Monte Carlo

namespace eval sizing::characterise {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable kit sky130A
    variable devices {nfet_01v8_lvt pfet_01v8_lvt}

    # Take 1000 samples per device. The sigma of N samples is off by about
    # 1/sqrt(2N), 2.2 % here, so a kit value is judged against a 10 % window
    # four and a half such errors wide.
    variable samples 1000

    variable width 1.0
    variable length 0.5
    variable fingers 1
    variable vdd 1.2

    # Drain currents for about 0.26 V of overdrive
    variable current {n 20e-6 p 3e-6}
    variable least_overdrive 0.1
}

source [file join $sizing::characterise::here kit.tcl]
source [file join $sizing::characterise::here coefficient.tcl]

proc sizing::characterise::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Title, switches and model includes of an own tt deck
proc sizing::characterise::header {kit title} {
    set continuous [sizing::model_folder $kit]
    set combined [file dirname $continuous]
    set files {}
    foreach name {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_bjt models_diodes models_resistors models_capacitors} {
        lappend files [file join $continuous $name.spice]
    }
    lappend files [file join $combined corners tt.spice] \
        [file join $combined corners tt specialized_cells.spice] \
        [file join $combined rescap res_typical__cap_typical.spice] \
        [file join $combined rescap res_typical__cap_typical__lin.spice]

    set text "* $title\n"
    foreach switch {MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        append text ".param $switch\n"
    }
    foreach path $files {
        if {![file readable $path]} {
            error "kit file $path is missing"
        }
        append text ".include $path\n"
    }
    append text ".temp 27\n"
    return $text
}

# Kit init lines first, then the run's seed and one thread
# Without the kit's set ngbehavior=hsa ngspice bins a multi-finger device by
# its total width and stops on a model parameter that is not positive.
proc sizing::characterise::spiceinit {kit seed} {
    global env
    set path [file join $env(PDK_ROOT) $kit libs.tech ngspice spinit]
    set text [sizing::slurp $path]
    if {$text ne "" && [string index $text end] ne "\n"} {
        append text \n
    }
    append text "set rndseed=$seed\nset num_threads=1\n"
    return $text
}

# Instance card with the diffusion of a device of nf fingers
proc sizing::characterise::card {name nodes device width length fingers} {
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set diffusion {}
    foreach {key value} [list \
            ad [expr {$drains * $finger * 0.29}] as [expr {$sources * $finger * 0.29}] \
            pd [expr {2 * $drains * ($finger + 0.29)}] ps [expr {2 * $sources * ($finger + 0.29)}]] {
        lappend diffusion $key=[format %.4g $value]
    }
    return "$name $nodes sky130_fd_pr__$device L=$length W=$width nf=$fingers [join $diffusion] mult=1 m=1"
}

# Deck of one diode-connected pair with a setseed and reset for every seed
proc sizing::characterise::pair_deck {kit device seeds width length fingers} {
    variable vdd
    variable current
    switch -glob -- $device {
        nfet* {set type n; set rail vss}
        pfet* {set type p; set rail vdd}
        default {error "no bias known for $device"}
    }
    set bias [dict get $current $type]
    set instance "m.x1.msky130_fd_pr__$device"

    set text [sizing::characterise::header $kit "$device pair, [llength $seeds] samples"]
    append text "VDD vdd 0 $vdd\nVSS vss 0 0\n"
    foreach side {1 2} {
        append text [sizing::characterise::card X$side "g$side g$side $rail $rail" $device $width $length $fingers] \n
        if {$type eq "n"} {
            append text "I$side vdd g$side $bias\n"
        } else {
            append text "I$side g$side vss $bias\n"
        }
    }

    # Draw each sample from its own seed, with the bias of the first
    # The threshold difference is printed beside dVgs so that a coefficient
    # off the kit's can be told apart from a wrong draw.
    set other "m.x2.msky130_fd_pr__$device"
    append text ".control\nset numdgt=10\n"
    foreach seed $seeds {
        append text "setseed $seed\nreset\nop\n"
        if {$seed eq [lindex $seeds 0]} {
            append text "let bias_vgs = v(g1) - v($rail)\nlet bias_vth = @$instance\[vth\]\nprint bias_vgs bias_vth\n"
        }
        append text "let dvgs = v(g1) - v(g2)\nlet dvth = @$instance\[vth\] - @$other\[vth\]\nprint dvgs dvth\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Start ngspice on a deck in a fresh folder with an empty HOME
proc sizing::characterise::start {folder deck init} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    file delete -force $folder
    file mkdir [file join $folder home]
    sizing::characterise::spit [file join $folder run.sp] $deck
    sizing::characterise::spit [file join $folder .spiceinit] $init

    set saved_home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
    set saved_folder [pwd]
    set env(HOME) [file normalize [file join $folder home]]
    cd $folder
    set code [catch {open |[list ngspice -b run.sp >& run.log] w} channel]
    cd $saved_folder
    if {$saved_home eq ""} {
        unset env(HOME)
    } else {
        set env(HOME) $saved_home
    }
    if {$code} {
        error "can't start ngspice in $folder: $channel"
    }
    return $channel
}

# Wait for ngspice and return its log, failing on any error it reported
proc sizing::characterise::collect {folder channel} {
    set stopped [catch {close $channel} message]
    set log [file join $folder run.log]
    set text [sizing::coefficient::log_text $log]
    set problem [sizing::coefficient::ngspice_error $text]
    if {$problem ne ""} {
        error "ngspice reported an error in $log: $problem"
    }
    if {$stopped} {
        error "ngspice stopped with an error in $folder: $message"
    }
    return $text
}

proc sizing::characterise::run {folder deck init} {
    return [sizing::characterise::collect $folder [sizing::characterise::start $folder $deck $init]]
}

# Judge one device's run log against the kit
proc sizing::characterise::judge {device text count kit_value} {
    variable width
    variable length
    variable least_overdrive
    set vgs [sizing::coefficient::samples $text bias_vgs 1]
    set vth [sizing::coefficient::samples $text bias_vth 1]
    set overdrive [expr {abs($vgs) - abs($vth)}]
    if {$overdrive < $least_overdrive} {
        error [format "overdrive %.3f V is below %.1f V, so the pair is not in strong inversion" \
            $overdrive $least_overdrive]
    }
    set gate [sizing::coefficient::measure [sizing::coefficient::samples $text dvgs $count] $width $length]
    set threshold [sizing::coefficient::measure [sizing::coefficient::samples $text dvth $count] $width $length]
    set coefficient [dict get $threshold coefficient]
    puts [format "%s: %d samples, threshold difference sigma %.3f mV, coefficient %.3f mV um, kit %.3f mV um, ratio %.3f" \
        $device $count [dict get $threshold sigma] $coefficient $kit_value [expr {$coefficient / $kit_value}]]

    # Report the gate-referred part without judging it
    # At a fixed drain current the gate voltage of pfet_01v8_lvt moves by only
    # about 0.65 to 0.85 of its threshold shift, depending on the current, so
    # dVgs is not the kit's coefficient. The sizing uses the kit's threshold
    # coefficient, which overstates a pfet pair's part of the offset.
    puts [format "%s: overdrive %.3f V, gate voltage difference sigma %.3f mV, %.3f mV um, %.3f of the threshold difference" \
        $device $overdrive [dict get $gate sigma] [dict get $gate coefficient] \
        [expr {[dict get $gate coefficient] / $coefficient}]]
    return [sizing::coefficient::judge $coefficient $kit_value]
}

# Run every device, one ngspice at a time
proc sizing::characterise::main {devices} {
    variable root
    variable kit
    variable samples
    variable width
    variable length
    variable fingers
    if {[llength $devices] == 0} {
        set devices $sizing::characterise::devices
    }
    if {[llength [lsort -unique $devices]] != [llength $devices]} {
        error "a device is named twice in $devices"
    }
    set began [clock milliseconds]
    set kit_values [sizing::coefficients [sizing::model_folder $kit] $devices]
    set seeds {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend seeds $k
    }

    set failures {}
    foreach device $devices {
        set folder [file join $root build sizing characterise $device]
        puts "running $samples samples of $device in $folder"
        if {[catch {
            set deck [sizing::characterise::pair_deck $kit $device $seeds $width $length $fingers]
            set text [sizing::characterise::run $folder $deck [sizing::characterise::spiceinit $kit 1]]
            sizing::characterise::judge $device $text $samples [dict get $kit_values $device]
        } message]} {
            puts "FAIL $device: $message"
            lappend failures $device
        }
    }
    puts [format "run time %.1f s" [expr {([clock milliseconds] - $began) / 1000.0}]]
    if {[llength $failures] > 0} {
        error "the characterisation of [join $failures {, }] failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::characterise::main $argv} message]} {
        puts "FAIL: $message"
        exit 1
    }
    puts "PASS: the measured mismatch coefficients agree with the kit within 10 %"
}
