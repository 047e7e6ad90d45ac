# Derive the sense amplifier's pair sizes

# Usage: tclsh sizing/derive.tcl [--check] [--jobs N] [--kit KIT] [--models FOLDER]
# Writes cells/sense_amp/sizes.tcl; with --check it writes nothing and fails
# when the file it would write differs from the committed one.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
source [file join $here sizing.tcl]
source [file join $here gains.tcl]
source [file join $here sense_amp.tcl]

set check 0
set models ""
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc]}]
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --check {set check 1}
        --jobs {set arguments [lassign $arguments jobs]}
        --kit {set arguments [lassign $arguments kit]}
        --models {set arguments [lassign $arguments models]}
        default {
            puts stderr "usage: tclsh sizing/derive.tcl \[--check\] \[--jobs N\] \[--kit KIT\] \[--models FOLDER\]"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "--jobs needs a positive count, not '$jobs'"
    exit 2
}

proc fail {message} {
    puts "sizing: $message"
    exit 1
}

# Read the corners and the offset and energy rows from the limits
proc read_limits {path} {
    set text [sizing::slurp $path]
    set blocks [split [string map [list "\n\[\[" "\x01\[\["] $text] \x01]
    set names {}
    foreach block $blocks {
        if {[string match {\[\[corner\]\]*} $block] && [regexp -line {^name = "([a-z_]+)"\s*$} $block -> name]} {
            lappend names $name
        }
    }
    foreach block $blocks {
        if {![string match {\[\[spec\]\]*} $block]} {
            continue
        }
        if {[regexp -line {^name = "offset"\s*$} $block]} {
            if {![regexp -line {^max = ([0-9.]+)\s*$} $block -> limit]
                    || ![regexp -line {^samples = ([0-9]+)\s*$} $block -> samples]} {
                error "the offset row in $path has no max or samples"
            }
            set offset [list $limit $samples]
        }
        if {[regexp -line {^name = "energy"\s*$} $block]} {
            if {![regexp -line {^max = ([0-9.]+)\s*$} $block -> energy]
                    || ![regexp -line {^corners = \[([^\]]*)\]} $block -> list]} {
                error "the energy row in $path has no max or corners"
            }
            set energy [list $energy [regexp -all -inline {[a-z_]+} $list]]
        }
    }
    if {[llength $names] == 0} {
        error "no corners in $path"
    }
    if {![info exists offset] || ![info exists energy]} {
        error "no offset or energy row in $path"
    }
    return [list $names {*}$offset {*}$energy]
}

# Read the committed sizes
proc read_sizes {path} {
    set reader [interp create -safe]
    try {
        $reader eval [sizing::slurp $path]
        return [$reader eval {set sizes}]
    } finally {
        interp delete $reader
    }
}

# Device and area of an instance's card
proc card {text name} {
    if {![regexp -line "^$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__(\\S+)\\s+L=(\\S+)\\s+W=(\\S+)" \
            $text -> device length width]} {
        error "cannot read the card of $name"
    }
    return [list $device $width $length]
}

# Input-referred sigma in mV of some instances at one corner
# An instance in singles is one device rather than one side of a pair.
proc referred {text gains coefficients names corner singles} {
    set sum 0.0
    foreach name $names {
        lassign [card $text $name] device width length
        set spread [expr {$name in $singles ? "device_sigma" : "pair_sigma"}]
        set sigma [expr {[dict get $gains $name $corner] * [sizing::$spread [dict get $coefficients $device] $width $length]}]
        set sum [expr {$sum + $sigma * $sigma}]
    }
    return [expr {sqrt($sum)}]
}

# Check the inputs
if {[catch {
    if {$models eq ""} {
        set models [sizing::model_folder $kit]
    }
    set coefficients [sizing::coefficients $models]
    lassign [read_limits $limits] corners limit_mv samples energy_limit energy_corners
    set target [sizing::target_sigma $offset_target_mv $systematic_mv $samples]
    set committed [read_sizes $sizes_file]
    set base [sizing::slurp build/netlist/$cell.spice]
} message]} {
    fail $message
}
puts [format "sizing: coefficients %s mV um; design target %s mV of %d samples (row %s mV), less %s mV systematic, gives a sigma target of %.3f mV" \
    $coefficients $offset_target_mv $samples $limit_mv $systematic_mv $target]

# Start from the committed widths
set widths {}
dict for {pair spec} $pairs {
    dict set widths $pair [dict get $committed [lindex [dict get $spec entries] 0] w]
}

# Measure the gains at the present sizes and split the area, until the sizes repeat
set sized_probes {}
dict for {pair spec} $pairs {
    lappend sized_probes {*}[dict get $spec probes]
}
set probes [concat $fixed $sized_probes]
set converged 0
for {set pass 1} {$pass <= $passes} {incr pass} {
    set resized {}
    dict for {pair spec} $pairs {
        set counts {}
        foreach entry [dict get $spec entries] {
            dict set counts $entry [dict get $spec fingers]
        }
        if {[dict exists $spec dummies]} {
            set counts [dict merge $counts [dict get $spec dummies]]
        }
        dict for {entry fingers} $counts {
            foreach instance [dict get $instances $entry] {
                dict set resized X$instance [list [format %g [expr {$fingers * [dict get $widths $pair]}]] \
                    [dict get $spec l] $fingers]
            }
        }
    }
    set text [sizing::resize $base $resized]
    puts "sizing: pass $pass at widths $widths"

    # Measure the pairs every pass, and the devices that keep their sizes in the first
    set measured [expr {$pass == 1 ? $probes : $sized_probes}]
    if {[catch {sizing::gains signoff/$cell.toml $text $measured $corners $jobs build/sizing/pass_$pass $step_mv $biases} found]} {
        fail $found
    }
    set gains [dict merge [expr {$pass == 1 ? {} : $gains}] $found]

    # Worst corner of each pair, and of the devices that keep their sizes
    set groups {}
    set fixed_mv 0.0
    foreach corner $corners {
        set fixed_mv [expr {max($fixed_mv, [referred $text $gains $coefficients $fixed $corner $single])}]
    }
    dict for {pair spec} $pairs {
        set worst 0.0
        foreach corner $corners {
            set sum 0.0
            foreach name [dict get $spec probes] {
                set sum [expr {$sum + [dict get $gains $name $corner] ** 2}]
            }
            set worst [expr {max($worst, sqrt($sum))}]
        }
        dict set groups $pair [dict create gain $worst coefficient [dict get $coefficients [dict get $spec device]]]
    }

    if {[catch {sizing::share_area $groups $target $fixed_mv} areas]} {
        fail $areas
    }
    # Stop when every width is within the tolerance of what the gains ask for
    # The gains move with the sizes, so each pass goes only part of the way
    # (in ratio) towards the new widths, which keeps the passes from swinging.
    set next {}
    set settled 1
    dict for {pair spec} $pairs {
        set wanted [sizing::width [dict get $areas $pair] [dict get $spec fingers] [dict get $spec l] $min_width]
        set present [dict get $widths $pair]
        if {abs($wanted - $present) > $tolerance * $present} {
            set settled 0
        }
        set between [expr {$present ** (1.0 - $step_fraction) * $wanted ** $step_fraction}]
        dict set next $pair [sizing::width [expr {[dict get $spec fingers] * [dict get $spec l] * $between}] \
            [dict get $spec fingers] [dict get $spec l] $min_width]
        puts [format "sizing:   %s gain %.3f, area %.3f um2 per device, finger width %s um" \
            $pair [dict get $groups $pair gain] [dict get $areas $pair] $wanted]
    }
    puts [format "sizing:   devices that keep their sizes give %.3f mV" $fixed_mv]
    if {$settled} {
        set converged 1
        break
    }
    set widths $next
}
if {!$converged} {
    fail "the sizes still changed after $passes passes"
}

# Predict the sigma at each corner with the gains of the last pass
puts "sizing: predicted sigma at each corner"
foreach corner $corners {
    puts [format "sizing:   %-8s %.3f mV" $corner [referred $text $gains $coefficients $probes $corner $single]]
}
foreach name $probes {
    set line "sizing:   gain of $name:"
    foreach corner $corners {
        append line [format " %s %.3f" $corner [dict get $gains $name $corner]]
    }
    puts $line
}

# Report the energy row on the sized schematic
# The least total area is also the least gate capacitance, so no other split
# of the same sigma draws less; the row is reported, not met by the split.
set netlist build/sizing/sized.spice
set handle [open $netlist w]
puts -nonewline $handle $text
close $handle
catch {exec signoff sim signoff/$cell.toml energy --schematic -j $jobs -D schematic=$netlist \
    --out build/sizing/energy 2>@1} output
foreach corner $energy_corners {
    if {![regexp -line "^energy $corner: .*energy_fj=(\[0-9.\]+)" $output -> energy]} {
        fail "no energy at $corner on the sized schematic; see build/sizing/energy/spec/energy/$corner/run.log"
    }
    puts [format "sizing: energy at %s on the sized schematic %.1f fJ, %s the row's %s fJ" $corner $energy \
        [expr {$energy <= $energy_limit ? "within" : "over"}] $energy_limit]
}

# Write the sizes file
# The dummies of a pair take its finger width and gate length.
set sizes [dict merge $kept]
dict for {pair spec} $pairs {
    foreach entry [dict get $spec entries] {
        dict set sizes $entry [dict create type [string index [dict get $spec device] 0] \
            w [dict get $widths $pair] l [dict get $spec l] fingers [dict get $spec fingers]]
    }
    if {[dict exists $spec dummies]} {
        dict for {entry fingers} [dict get $spec dummies] {
            dict set sizes $entry [dict create type [string index [dict get $spec device] 0] \
                w [dict get $widths $pair] l [dict get $spec l] fingers $fingers]
        }
    }
}
set lines [list "# Sense amplifier device sizes" \
    "# Generated by sizing/derive.tcl from sizing/sense_amp.tcl; run it again rather than edit this file." \
    "# Each entry gives the device type, the width of one finger and the gate length" \
    "# in um, and the number of fingers of each device." \
    "" "set sizes \{"]
foreach entry $order {
    if {![dict exists $sizes $entry]} {
        fail "no size for $entry"
    }
    set size [dict get $sizes $entry]
    lappend lines [format "    %-12s {type %s w %s l %s fingers %s}" $entry \
        [dict get $size type] [dict get $size w] [dict get $size l] [dict get $size fingers]]
}
lappend lines "\}"
set output [join $lines \n]\n

if {$check} {
    if {$output ne [sizing::slurp $sizes_file]} {
        puts "sizing: $sizes_file differs from what sizing/derive.tcl derives:"
        puts $output
        exit 1
    }
    puts "sizing: $sizes_file is what the procedure derives"
} else {
    set handle [open $sizes_file w]
    puts -nonewline $handle $output
    close $handle
    puts "sizing: wrote $sizes_file"
}
