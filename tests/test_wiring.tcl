# Wiring check on small netlists

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here .. checks wiring.tcl]
cd [file dirname $here]
set cases tests/cases
set folder [tmc_wiring::model_folder $env(PDK_ROOT) sky130A]
set budgets [tmc_wiring::budgets checks/wiring.toml]

# Work out the nodes of a case
proc nodes_of {case} {
    global cases folder
    return [tmc_wiring::nodes [tmc_wiring::read_netlist $cases/$case sense_amp] $folder]
}

# Judge a case against the project's budgets and fail with its failures
proc judged {case} {
    global budgets
    set failures [tmc_wiring::judge [nodes_of $case] $budgets]
    if {[llength $failures] > 0} {
        error [join [lmap failure $failures {lindex $failure 2}] "; "]
    }
}

# Judge a case with the misses of a pending list; fail with the failures
# that stand, or return the listed misses
proc judged_with {case pending} {
    global budgets cases
    set nodes [nodes_of $case]
    set listed [tmc_wiring::listed $cases/$pending]
    lassign [tmc_wiring::sort_misses [tmc_wiring::judge $nodes $budgets] $listed $nodes $budgets] misses failures
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $misses
}

proc wiring {nodes node} {
    return [dict get $nodes $node wiring]
}

# budgets
passes "the budget file gives x xb p q tail" {
    foreach {node budget} {x 4.0 xb 4.0 p 3.0 q 3.0 tail 3.0} {
        near [dict get $budgets $node] $budget
    }
    if {[dict size $budgets] != 5} {error "budgets: $budgets"}
}
fails "missing budget file" "budget file *absent.toml is missing" {tmc_wiring::budgets $cases/absent.toml}
fails "garbled budget" "can't read the budget on *line 3: x = four" {tmc_wiring::budgets $cases/wiring_budget_garbled.toml}

# node budgets, just past and just under
fails "latch node 4.01 fF against 4 fF" "x: wiring 4.010 fF, budget 4.000 fF" {judged wiring_latch_over.spice}
passes "latch node 3.99 fF against 4 fF" {judged wiring_latch_under.spice}
fails "tail 3.01 fF against 3 fF" "tail: wiring 3.010 fF, budget 3.000 fF" {judged wiring_tail_over.spice}
passes "tail 2.99 fF against 3 fF" {judged wiring_tail_under.spice}
fails "a budgeted node missing from the netlist" "tail: no such internal node in the netlist, budget 3.000 fF" {
    judged wiring_no_tail.spice
}

# coupling counted on both nodes
passes "a coupling capacitor counts in full on both of its nodes" {
    set netlist [tmc_wiring::read_netlist $cases/wiring_coupling.spice sense_amp]
    set nodes [tmc_wiring::nodes $netlist $folder]
    near [wiring $nodes x] 1.5
    near [wiring $nodes xb] 1.25
    near [tmc_wiring::total $netlist] 1.75
    if {[dict exists $nodes vss]} {error "the port VSS is listed as a node"}
}

# largest wiring first, whatever the order of the cards
foreach {case larger} {wiring_order_large_first.spice alpha wiring_order_small_first.spice beta} {
    passes "$case: $larger ranks first" {
        set ranked [tmc_wiring::ranked [nodes_of $case]]
        set smaller [expr {$larger eq "alpha" ? "beta" : "alpha"}]
        if {$ranked ne [list $larger $smaller]} {error "ranked $ranked"}
    }
}

# inputs that can't be read
fails "missing netlist" "netlist tests/cases/absent.spice is missing" {nodes_of absent.spice}
fails "capacitor value that is not a number" "can't read the capacitance '1..5f'*" {nodes_of wiring_garbled_value.spice}
fails "capacitor card without a value" "can't read the capacitor card: C1 xb VSS" {nodes_of wiring_garbled_card.spice}
fails "transistor card without ps" "no ps on the transistor card*" {nodes_of wiring_no_area.spice}
fails "netlist without the cell" "*has no .subckt latch" {
    tmc_wiring::read_netlist $cases/wiring_coupling.spice latch
}

# junction against a hand calculation
# The kit's tt cards give cjs 0.0012094836 F/m2 and cjsws 3.230311424e-11 F/m
# for nfet_01v8_lvt, and 0.0007653568198 F/m2 and 9.1602368e-11 F/m for
# pfet_01v8_lvt. Area x cj + perimeter x cjsw in fF:
#   n1, NMOS drain  0.5 x 1.2094836    + 3.0 x 0.03230311424 = 0.70165114
#   n2, NMOS source 0.2 x 1.2094836    + 1.9 x 0.03230311424 = 0.30327264
#   n3, PMOS drain  0.4 x 0.7653568198 + 2.8 x 0.091602368   = 0.56262936
passes "junction of one NMOS drain, one NMOS source and one PMOS drain" {
    set nodes [nodes_of wiring_junction.spice]
    near [dict get $nodes n1 junction] 0.70165114 1e-7
    near [dict get $nodes n2 junction] 0.30327264 1e-7
    near [dict get $nodes n3 junction] 0.56262936 1e-7
    near [wiring $nodes n1] 1.0
}
fails "a kit that is not there" "no kit nokit under PDK_ROOT*" {tmc_wiring::model_folder $env(PDK_ROOT) nokit}
set stand_in [tmc_wiring::model_folder $cases/wiring_kit nokit]
fails "a model without cjsws" "*sky130_fd_pr__nfet_01v8_lvt__model.0 in * has no cjsws" {
    tmc_wiring::junction $stand_in sky130_fd_pr__nfet_01v8_lvt
}
fails "a model whose cjs is an expression" "cjs of * is '\{0.00077*junction_mult\}', not a plain number" {
    tmc_wiring::junction $stand_in sky130_fd_pr__pfet_01v8_lvt
}
fails "a model that the corner does not include" "* includes 0 tt model files of sky130_fd_pr__nfet_01v8_hvt, expected 1" {
    tmc_wiring::junction $stand_in sky130_fd_pr__nfet_01v8_hvt
}

# listed misses
passes "a listed node past its budget is a listed miss" {
    set misses [judged_with wiring_latch_over.spice wiring_pending_x.txt]
    if {$misses ne [list "x: wiring 4.010 fF, budget 4.000 fF"]} {error "misses: $misses"}
}
fails "a node past its budget without a row fails" "x: wiring 4.010 fF, budget 4.000 fF" {
    judged_with wiring_latch_over.spice wiring_pending_none.txt
}
fails "a listed node within its budget fails" \
    "x is listed as a miss but its wiring 3.990 fF is within its budget 4.000 fF; remove its row" {
    judged_with wiring_latch_under.spice wiring_pending_x.txt
}
fails "a listed node that the netlist does not have fails" \
    "nosuch is listed as a miss but is not an internal node of the netlist; remove its row" {
    judged_with wiring_latch_under.spice wiring_pending_absent.txt
}
fails "a listed budgeted node missing from the netlist fails" \
    "tail: no such internal node in the netlist, budget 3.000 fF; tail is listed as a miss but is not an internal node of the netlist; remove its row" {
    judged_with wiring_no_tail.spice wiring_pending_tail.txt
}
fails "two nodes past their budgets with x listed: tail fails" "tail: wiring 3.010 fF, budget 3.000 fF" {
    judged_with wiring_two_over.spice wiring_pending_x.txt
}
fails "two nodes past their budgets with tail listed: x fails" "x: wiring 4.010 fF, budget 4.000 fF" {
    judged_with wiring_two_over.spice wiring_pending_tail.txt
}
passes "rows of other checks are not wiring misses" {
    set listed [tmc_wiring::listed $cases/wiring_pending_none.txt]
    if {$listed ne ""} {error "listed: $listed"}
}
fails "a garbled miss row" "can't read the miss row: tyrmatchcells:miss:wiring:x:2 *" {
    tmc_wiring::listed $cases/wiring_pending_garbled.txt
}
fails "a miss row without a node" "can't read the miss row: tyrmatchcells:miss:wiring *" {
    tmc_wiring::listed $cases/wiring_pending_no_node.txt
}
fails "a node listed twice" "*wiring_pending_twice.txt lists node x twice" {
    tmc_wiring::listed $cases/wiring_pending_twice.txt
}
fails "missing pending list" "pending list tests/cases/absent.txt is missing" {
    tmc_wiring::listed $cases/absent.txt
}

# the command's exit status and last line
proc run_check {args} {
    puts "running checks/wiring.tcl [join $args]"
    flush stdout
    if {[catch {exec tclsh checks/wiring.tcl {*}$args} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error $output
    }
    return $output
}
fails "the command fails with a FAIL line past a budget" "*\nFAIL x: wiring 4.010 fF, budget 4.000 fF\nwiring check sense_amp: FAIL, 1 failure, 0 listed misses" {
    run_check --netlist $cases/wiring_latch_over.spice --pending $cases/wiring_pending_none.txt
}
passes "the command passes under the budgets" {
    set output [run_check --netlist $cases/wiring_latch_under.spice --pending $cases/wiring_pending_none.txt]
    if {![string match "*\nwiring check sense_amp: PASS, 0 listed misses" $output]} {error $output}
}
passes "the command passes with a listed miss and counts it" {
    set output [run_check --netlist $cases/wiring_latch_over.spice --pending $cases/wiring_pending_x.txt]
    if {![string match "*\nlisted miss: x: wiring 4.010 fF, budget 4.000 fF\nwiring check sense_amp: PASS, 1 listed miss" $output]} {
        error $output
    }
}
fails "the command fails on two nodes past their budgets with one listed" \
    "*\nFAIL tail: wiring 3.010 fF, budget 3.000 fF\nwiring check sense_amp: FAIL, 1 failure, 1 listed miss" {
    run_check --netlist $cases/wiring_two_over.spice --pending $cases/wiring_pending_x.txt
}
fails "the command fails on a garbled pending list" "*FAIL: can't read the miss row*\nwiring check sense_amp: FAIL, the check could not run" {
    run_check --netlist $cases/wiring_latch_over.spice --pending $cases/wiring_pending_garbled.txt
}
fails "the command fails on a missing pending list" "*FAIL: pending list * is missing\nwiring check sense_amp: FAIL, the check could not run" {
    run_check --netlist $cases/wiring_latch_over.spice --pending $cases/absent.txt
}
fails "the command fails on a missing netlist" "*FAIL: netlist * is missing*" {
    run_check --netlist $cases/absent.spice
}
passes "one node for a comparison" {
    set output [exec tclsh checks/wiring.tcl --netlist $cases/wiring_coupling.spice --node XB]
    if {![regexp -line {^wiring xb = 1.25000 fF$} $output]} {error $output}
}
fails "one node that is not in the netlist" "*no internal node tail in*" {
    exec tclsh checks/wiring.tcl --netlist $cases/wiring_coupling.spice --node tail
}

finish
