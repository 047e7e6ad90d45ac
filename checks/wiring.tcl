# Wiring budget per node

source [file join [file dirname [info script]] netlist.tcl]

namespace eval tmc_wiring {
    variable budget_file [file join [file dirname [file normalize [info script]]] wiring.toml]
    variable pending_file [file join [file dirname [file dirname [file normalize [info script]]]] signoff pending]
    variable kit sky130A

    # junction parameters already read, by model folder and model
    variable junctions {}
}

# Split SPICE text into cards
# Comment lines may sit between a card and its continuation lines, so they
# are dropped before the continuations are joined.
proc tmc_wiring::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "continuation line with no card before it: $line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# Read the node budgets (fF), keyed by lower-case node name
proc tmc_wiring::budgets {path} {
    set text [tmc_netlist::read_text $path "budget file"]
    set table ""
    set budgets {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> table]} {
            continue
        }
        if {$table ne "budget_fF"} {
            error "$path line $number is outside the \[budget_fF\] table: $line"
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(\S+)$} $line -> node value]
                || ![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "can't read the budget on $path line $number: $line"
        }
        set key [string tolower $node]
        if {[dict exists $budgets $key]} {
            error "$path gives node $node a second budget on line $number"
        }
        dict set budgets $key $value
    }
    if {[dict size $budgets] == 0} {
        error "$path gives no budget"
    }
    return $budgets
}

# Read a capacitance with an optional f, p or a suffix, in fF
proc tmc_wiring::capacitance {word card} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> value suffix]
            || ![string is double -strict $value]} {
        error "can't read the capacitance '$word' in: $card"
    }
    switch -nocase -- $suffix {
        "" {set value [expr {$value * 1e15}]}
        f {}
        p {set value [expr {$value * 1e3}]}
        a {set value [expr {$value * 1e-3}]}
        default {error "can't read the capacitance '$word' in: $card"}
    }
    if {!($value >= 0 && $value < Inf)} {
        error "capacitance '$word' is not a positive number in: $card"
    }
    return $value
}

# Read a diffusion area (um2, or p for m2 times 1e-12) or perimeter (um, or u)
proc tmc_wiring::geometry {word suffix card} {
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> value unit]
            || ![string is double -strict $value]
            || ($unit ne "" && ![string equal -nocase $unit $suffix])} {
        error "can't read '$word' in: $card"
    }
    return $value
}

# Read the subcircuit of a cell
# Returns a dict with the ports, the capacitors (each name, node, node, fF)
# and the transistors (each a dict of name, d, g, s, b, model, ad, pd, as
# and ps). Any card that is neither a capacitor nor a transistor fails,
# since its charge could not be counted.
proc tmc_wiring::read_netlist {path cell} {
    set cards [tmc_wiring::cards [tmc_netlist::read_text $path "netlist"]]

    # find the subcircuit
    set start ""
    foreach card $cards index [lsearch -all $cards *] {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            set start $index
            break
        }
    }
    if {$start eq ""} {
        error "$path has no .subckt $cell"
    }
    set ports [lmap word [lrange $words 2 end] {
        if {[string first = $word] >= 0} continue
        string tolower $word
    }]

    # read its cards
    set capacitors {}
    set devices {}
    set ended 0
    foreach card [lrange $cards [expr {$start + 1}] end] {
        set words [regexp -all -inline {\S+} $card]
        set kind [string tolower [string index $card 0]]
        if {[string equal -nocase [lindex $words 0] .ends]} {
            set ended 1
            break
        }
        if {$kind eq "c"} {
            if {[llength $words] != 4} {
                error "can't read the capacitor card: $card"
            }
            lassign $words name a b value
            lappend capacitors [list $name [string tolower $a] [string tolower $b] \
                [tmc_wiring::capacitance $value $card]]
        } elseif {$kind in {x m}} {
            lappend devices [tmc_wiring::transistor $words $card]
        } else {
            error "can't account for the card: $card"
        }
    }
    if {!$ended} {
        error "$path has no .ends after .subckt $cell"
    }
    return [dict create ports $ports capacitors $capacitors devices $devices]
}

proc tmc_wiring::transistor {words card} {
    lassign [tmc_netlist::fields $words] nodes params
    set model [lindex $nodes end]
    if {[llength $nodes] != 5 || ![string match -nocase *fet* $model]} {
        error "can't read the transistor card: $card"
    }
    set device [dict create name [lindex $words 0] model [string tolower $model]]
    foreach terminal {d g s b} node [lrange $nodes 0 3] {
        dict set device $terminal [string tolower $node]
    }
    set mult 1.0
    foreach key {m mult} {
        if {[dict exists $params $key]} {
            set mult [expr {$mult * [tmc_wiring::geometry [dict get $params $key] "" $card]}]
        }
    }
    foreach {key suffix} {ad p as p pd u ps u} {
        if {![dict exists $params $key]} {
            error "no $key on the transistor card: $card"
        }
        dict set device $key [expr {$mult * [tmc_wiring::geometry [dict get $params $key] $suffix $card]}]
    }
    return $device
}

# ngspice model folder of a kit under a PDK root
proc tmc_wiring::model_folder {pdk_root kit} {
    if {$pdk_root eq ""} {
        error "PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $pdk_root $kit]]} {
        error "no kit $kit under PDK_ROOT ($pdk_root)"
    }
    set folder [file join $pdk_root $kit libs.tech ngspice]
    if {![file isdirectory $folder]} {
        error "kit $kit has no ngspice model folder $folder"
    }
    return $folder
}

# Find the .model cards of a device in a file or the files it includes
proc tmc_wiring::model_cards {path model {depth 0}} {
    if {$depth > 4} {
        error "includes nest too deep at $path"
    }
    set found {}
    foreach card [tmc_wiring::cards [tmc_netlist::read_text $path "model file"]] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".model" && [string match -nocase "${model}__model*" [lindex $words 1]]} {
            lappend found $card
        } elseif {$keyword eq ".include"} {
            set file [string trim [lindex $words 1] {"'}]
            if {[string match -nocase "${model}__*" [file tail $file]]} {
                lappend found {*}[tmc_wiring::model_cards [file join [file dirname $path] $file] $model [expr {$depth + 1}]]
            }
        }
    }
    return $found
}

# Zero-bias junction capacitance of a device at the tt corner
# Returns cj (fF/um2) and cjsw (fF/um) from the BSIM4 parameters cjs and
# cjsws, which every bin of the model must give as the same plain number.
# The drain uses them too, as BSIM4 does when cjd and cjswd are not given; a
# card that gives them is refused. The whole perimeter is taken at the
# isolation-edge value cjsws. The gate-edge side-wall (cjswgs along the
# width, under permod 1) and the bias dependence (mjs, pbs, mjsws, pbsws) are
# left out, so the figure is the zero-bias wall capacitance only.
proc tmc_wiring::junction {folder model} {
    variable junctions
    if {[dict exists $junctions $folder $model]} {
        return [dict get $junctions $folder $model]
    }

    # follow the tt corner file to the device's model file
    set corner [file join $folder corners tt.spice]
    set files {}
    foreach card [tmc_wiring::cards [tmc_netlist::read_text $corner "corner file"]] {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .include]} {
            set file [string trim [lindex $words 1] {"'}]
            if {[string match -nocase "${model}__tt.*" [file tail $file]]} {
                lappend files [file join [file dirname $corner] $file]
            }
        }
    }
    if {[llength $files] != 1} {
        error "$corner includes [llength $files] tt model files of $model, expected 1"
    }
    set path [lindex $files 0]
    set cards [tmc_wiring::model_cards $path $model]
    if {[llength $cards] == 0} {
        error "no .model card of $model in $path or the files it includes"
    }

    # read the parameters of every bin
    set values {}
    foreach card $cards {
        set params {}
        foreach {- key value} [regexp -all -inline {([A-Za-z0-9_]+)\s*=\s*(\S+)} $card] {
            dict set params [string tolower $key] $value
        }
        set bin [lindex [regexp -all -inline {\S+} $card] 1]
        foreach key {cjd cjswd} {
            if {[dict exists $params $key]} {
                error "$bin in $path gives $key, which this check does not read"
            }
        }
        foreach key {cjs cjsws} {
            if {![dict exists $params $key]} {
                error "$bin in $path has no $key"
            }
            set value [dict get $params $key]
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                error "$key of $bin in $path is '$value', not a plain number"
            }
            dict lappend values $key $value
        }
    }
    foreach key {cjs cjsws} {
        if {[llength [lsort -unique -real [dict get $values $key]]] != 1} {
            error "the bins of $model in $path differ in $key, so a bin would have to be chosen"
        }
    }

    # convert F/m2 and F/m to fF/um2 and fF/um
    set result [dict create \
        cj [expr {[lindex [dict get $values cjs] 0] * 1e3}] \
        cjsw [expr {[lindex [dict get $values cjsws] 0] * 1e9}]]
    dict set junctions $folder $model $result
    return $result
}

# Wiring and junction capacitance (fF) of every internal node
# A coupling capacitor counts in full on each of its nodes. Returns a dict
# keyed by lower-case node name, each a dict with wiring and junction.
proc tmc_wiring::nodes {netlist folder} {
    set ports [dict get $netlist ports]
    set nodes {}
    foreach device [dict get $netlist devices] {
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            if {$node ni $ports} {
                dict set nodes $node {wiring 0.0 junction 0.0}
            }
        }
    }
    foreach capacitor [dict get $netlist capacitors] {
        foreach node [lrange $capacitor 1 2] {
            if {$node ni $ports} {
                dict set nodes $node {wiring 0.0 junction 0.0}
            }
        }
    }

    # add each capacitor to its nodes; one with both ends on a node holds no charge
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor - a b value
        if {$a eq $b} {
            continue
        }
        foreach node [list $a $b] {
            if {[dict exists $nodes $node]} {
                dict set nodes $node wiring [expr {[dict get $nodes $node wiring] + $value}]
            }
        }
    }

    # add each drain and source diffusion to its node
    foreach device [dict get $netlist devices] {
        set junction [tmc_wiring::junction $folder [dict get $device model]]
        foreach {terminal area perimeter} {d ad pd s as ps} {
            set node [dict get $device $terminal]
            if {[dict exists $nodes $node]} {
                set cap [expr {[dict get $device $area] * [dict get $junction cj]
                    + [dict get $device $perimeter] * [dict get $junction cjsw]}]
                dict set nodes $node junction [expr {[dict get $nodes $node junction] + $cap}]
            }
        }
    }
    return $nodes
}

# Node names, largest wiring first
proc tmc_wiring::ranked {nodes} {
    set rows {}
    dict for {node figures} $nodes {
        lappend rows [list $node [dict get $figures wiring]]
    }
    set rows [lsort -index 0 -dictionary $rows]
    return [lmap row [lsort -index 1 -real -decreasing $rows] {lindex $row 0}]
}

proc tmc_wiring::total {netlist} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        set total [expr {$total + [lindex $capacitor 3]}]
    }
    return $total
}

# Judge the nodes against their budgets
# Returns one failure per node past its budget or missing from the netlist,
# each a node, a kind (over or absent) and a message.
proc tmc_wiring::judge {nodes budgets} {
    set failures {}
    foreach node [lsort -dictionary [dict keys $budgets]] {
        set budget [dict get $budgets $node]
        if {![dict exists $nodes $node]} {
            lappend failures [list $node absent \
                [format "%s: no such internal node in the netlist, budget %.3f fF" $node $budget]]
        } elseif {[dict get $nodes $node wiring] > $budget} {
            lappend failures [list $node over \
                [format "%s: wiring %.3f fF, budget %.3f fF" $node [dict get $nodes $node wiring] $budget]]
        }
    }
    return $failures
}

# Nodes listed as misses in the pending list
# A row tyrmatchcells:miss:wiring:NODE names one node. Any other row whose
# first word begins with tyrmatchcells:miss:wiring: is garbled and fails.
proc tmc_wiring::listed {path} {
    set nodes {}
    foreach line [split [tmc_netlist::read_text $path "pending list"] \n] {
        if {![regexp {^(\S+)} $line -> word]} {
            continue
        }
        if {$word ne "tyrmatchcells:miss:wiring" && ![string match tyrmatchcells:miss:wiring:* $word]} {
            continue
        }
        if {![regexp {^tyrmatchcells:miss:wiring:([A-Za-z0-9_]+)$} $word -> node]} {
            error "can't read the miss row: $line"
        }
        set node [string tolower $node]
        if {$node in $nodes} {
            error "$path lists node $node twice"
        }
        lappend nodes $node
    }
    return $nodes
}

# Split the failures into listed misses and failures that stand
# A listed node must be past its budget: a row for a node that is within its
# budget, has none, or is not in the netlist fails, so that stale rows go.
# Returns the messages of the listed misses and of the failures.
proc tmc_wiring::sort_misses {failures listed nodes budgets} {
    set misses {}
    set standing {}
    set over {}
    foreach failure $failures {
        lassign $failure node kind message
        if {$kind eq "over" && $node in $listed} {
            lappend misses $message
            lappend over $node
        } else {
            lappend standing $message
        }
    }
    foreach node $listed {
        if {$node in $over} {
            continue
        }
        if {![dict exists $nodes $node]} {
            set reason "is not an internal node of the netlist"
        } elseif {![dict exists $budgets $node]} {
            set reason "has no budget"
        } else {
            set reason [format "its wiring %.3f fF is within its budget %.3f fF" \
                [dict get $nodes $node wiring] [dict get $budgets $node]]
        }
        lappend standing "$node is listed as a miss but $reason; remove its row"
    }
    return [list $misses $standing]
}

# Print the table of nodes and the total
proc tmc_wiring::report {netlist nodes budgets} {
    puts [format "%-10s %10s %12s %10s" node "wiring fF" "junction fF" "budget fF"]
    foreach node [tmc_wiring::ranked $nodes] {
        set budget ""
        set verdict ""
        if {[dict exists $budgets $node]} {
            set budget [format %.3f [dict get $budgets $node]]
            set verdict [expr {[dict get $nodes $node wiring] > [dict get $budgets $node] ? "over" : "ok"}]
        }
        puts [string trimright [format "%-10s %10.3f %12.3f %10s  %s" $node \
            [dict get $nodes $node wiring] [dict get $nodes $node junction] $budget $verdict]]
    }
    puts [format "total wiring of all %d capacitor cards: %.3f fF" \
        [llength [dict get $netlist capacitors]] [tmc_wiring::total $netlist]]
}

# Read the command line
proc tmc_wiring::options {arguments} {
    variable budget_file
    variable pending_file
    set options [dict create cell sense_amp netlist "" budgets $budget_file pending $pending_file node ""]
    set usage "usage: tclsh checks/wiring.tcl \[--cell CELL\] \[--netlist PATH\] \[--budgets PATH\] \[--pending PATH\] \[--node NODE\]"
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        set key [string range $argument 2 end]
        if {![string match --* $argument] || ![dict exists $options $key] || [llength $arguments] == 0} {
            error $usage
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    return $options
}

# Run the check
# Returns the messages of the listed misses and of the failures. With a node
# in the options it prints that node's figures alone and judges nothing.
proc tmc_wiring::main {options} {
    variable kit
    set cell [dict get $options cell]

    # find the netlist and the kit
    set path [dict get $options netlist]
    if {$path eq ""} {
        set path [tmc_netlist::fresh $cell]
        puts "netlist $path is present and not older than its layout or schematic netlist"
    }
    set pdk_root ""
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk_root $::env(PDK_ROOT)
    }
    set folder [tmc_wiring::model_folder $pdk_root $kit]

    # read the netlist and work out each node
    set netlist [tmc_wiring::read_netlist $path $cell]
    puts "$cell in $path: [llength [dict get $netlist devices]] transistors,\
        [llength [dict get $netlist capacitors]] capacitor cards, ports [join [dict get $netlist ports]]"
    set nodes [tmc_wiring::nodes $netlist $folder]
    set models [lsort -unique [lmap device [dict get $netlist devices] {dict get $device model}]]
    foreach model $models {
        set junction [tmc_wiring::junction $folder $model]
        puts [format "%s at tt: cj %.4f fF/um2, cjsw %.5f fF/um" $model \
            [dict get $junction cj] [dict get $junction cjsw]]
    }

    # print one node for a comparison
    set node [string tolower [dict get $options node]]
    if {$node ne ""} {
        if {![dict exists $nodes $node]} {
            error "no internal node $node in $path"
        }
        puts [format "wiring %s = %.5f fF" $node [dict get $nodes $node wiring]]
        puts [format "junction %s = %.5f fF" $node [dict get $nodes $node junction]]
        return {{} {}}
    }

    # judge every node with a budget
    set budgets [tmc_wiring::budgets [dict get $options budgets]]
    puts "budgets from [dict get $options budgets]"
    tmc_wiring::report $netlist $nodes $budgets
    set failures [tmc_wiring::judge $nodes $budgets]

    # excuse the nodes listed as misses
    set listed [tmc_wiring::listed [dict get $options pending]]
    puts "nodes listed as misses in [dict get $options pending]: [expr {[llength $listed] ? [join $listed] : "none"}]"
    return [tmc_wiring::sort_misses $failures $listed $nodes $budgets]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tmc_wiring::options $argv} options]} {
        puts "FAIL: $options"
        exit 1
    }
    set cell [dict get $options cell]

    # keep the paths given on the command line, then work from the repository root
    foreach key {netlist budgets pending} {
        if {[dict get $options $key] ne ""} {
            dict set options $key [file normalize [dict get $options $key]]
        }
    }
    cd [file dirname [file dirname [file normalize [info script]]]]

    if {[catch {tmc_wiring::main $options} result]} {
        puts "FAIL: $result"
        puts "wiring check $cell: FAIL, the check could not run"
        exit 1
    }
    if {[dict get $options node] ne ""} {
        exit 0
    }
    lassign $result misses failures
    foreach message $misses {
        puts "listed miss: $message"
    }
    foreach message $failures {
        puts "FAIL $message"
    }
    set count [llength $misses]
    set listed "$count listed [expr {$count == 1 ? "miss" : "misses"}]"
    if {[llength $failures] > 0} {
        puts "wiring check $cell: FAIL, [llength $failures] [expr {[llength $failures] == 1 ? "failure" : "failures"}], $listed"
        exit 1
    }
    puts "wiring check $cell: PASS, $listed"
}
