# Layout check on small drawn layouts

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
cd [file dirname $here]

# Run a Magic script through scripts/magic_batch.sh, and return its exit status and output
proc batch {script environment} {
    set status 0
    if {[catch {exec env {*}$environment scripts/magic_batch.sh $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic_batch.sh did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Lines that the check prints, without Magic's own
proc check_lines {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(ok   |FAIL |     |layout check )} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Draw a case if it has a layout script, run the check on it, and compare the
# exit status and the lines that name its rows and rings
proc case {name status expected {absent {}}} {
    set folder tests/cases/$name
    set dir build/test_layout_check/$name
    if {[file exists $folder/layout.tcl]} {
        puts "drawing $name"
        lassign [batch $folder/layout.tcl {}] drawn output
        if {$drawn != 0} {
            passes "$name is drawn" {error "exit status $drawn: [lrange [split $output \n] end-5 end]"}
            return
        }
    } elseif {[file exists $folder/lc_case.mag]} {
        set dir $folder
    }
    puts "checking $name"
    lassign [batch checks/layout_check.tcl [list LAYOUT_CHECK_CELL=lc_case LAYOUT_CHECK_DIR=$dir \
        LAYOUT_CHECK_STRUCTURE=$folder/structure.tcl]] got output
    set lines [check_lines $output]
    foreach line $lines {
        puts "    $line"
    }
    passes "$name exits with $status" {
        if {$got != $status} {error "exit status $got"}
    }
    foreach pattern $expected {
        passes "$name prints '$pattern'" {
            if {[lsearch -glob $lines $pattern] < 0} {error "no such line"}
        }
    }
    foreach pattern $absent {
        passes "$name does not print '$pattern'" {
            if {[lsearch -glob $lines $pattern] >= 0} {error "[lsearch -inline -glob $lines $pattern]"}
        }
    }
}

puts "clean layouts"
case layout_clean 0 {
    "ok   row lc_pair: DAABBBBAAD, 10 gates on the listed nets, end dummies off"
    "ok   ring lc_ring: closed p-tap loop on VSS around 1 row"
    "layout check lc_case: PASS, 2 rows and rings"
} {FAIL*}
case layout_clean_psplit 0 {
    "ok   row lc_pair: DAAD|EBBE|EBBE|DAAD, 16 gates*"
    "ok   ring lc_ring: closed n-tap loop on VDD around 1 row"
} {FAIL*}

puts "dummies"
case layout_no_left_dummy 1 {
    "FAIL row lc_pair: left dummy missing, 9 gates where DAABBBBAAD has 10 and the left end gate is on GA"
    "ok   ring lc_ring:*"
    "layout check lc_case: FAIL, 1 of 2 rows and rings"
}
case layout_no_right_dummy 1 {
    "FAIL row lc_pair: right dummy missing, 9 gates where DAABBBBAAD has 10 and the right end gate is on GA"
}
case layout_dummy_gate_signal 1 {
    "FAIL row lc_pair: left dummy gate on GA, not the off rail VSS"
}
case layout_dummy_on_drain 1 {
    "FAIL row lc_pair: left dummy's inner diffusion on DA, not the common source S"
}

puts "units against the pattern"
case layout_swapped_units 1 {
    "FAIL row lc_pair: fingers do not follow DAABBBBAAD: gate 2 is on GB where DAABBBBAAD has A on GA*"
    "ok   ring lc_ring:*"
}

puts "rings"
foreach side {left right bottom top} {
    case layout_ring_cut_$side 1 [list \
        "FAIL ring lc_ring: open, the p-tap has a gap on the $side side at *" \
        "ok   row lc_pair:*"]
}
case layout_ring_cut_corner 1 {
    "FAIL ring lc_ring: open, the p-tap has a gap on the right side at * and on the top side at *"
}
case layout_ring_wrong_tap 1 {
    "FAIL ring lc_ring: is n-tap where the structure file has p-tap"
}
case layout_ring_wrong_net 1 {
    "FAIL ring lc_ring: p-tap is on VDD where the structure file has VSS"
}
case layout_ring_beside 1 {
    "FAIL ring lc_ring: row lc_pair is not inside the loop"
}

puts "listed and unlisted rows and rings"
case layout_listed_missing 1 {
    "FAIL row lc_other: missing, no subcell lc_other with a tmc_pattern property"
    "FAIL ring lc_other_ring: missing, no subcell lc_other_ring with a tmc_ring property"
    "ok   row lc_pair:*"
    "layout check lc_case: FAIL, 2 of 4 rows and rings"
}
case layout_unlisted 1 {
    "FAIL row lc_extra: lc_extra_0 is in the layout but not in tests/cases/layout_unlisted/structure.tcl"
}

puts "files that cannot be read"
case layout_missing 1 {
    "FAIL layout check lc_case: cannot read build/test_layout_check/layout_missing/lc_case.mag"
    "layout check lc_case: FAIL, the check could not finish"
} {ok*}
case layout_garbled 1 {
    "FAIL layout check lc_case: tests/cases/layout_garbled/lc_case.mag:7: can't read 'rect 186 340 256'"
} {ok*}
case layout_no_structure 1 {
    "FAIL layout check lc_case: cannot read the structure file tests/cases/layout_no_structure/structure.tcl"
} {ok*}
case layout_bad_structure 1 {
    "FAIL layout check lc_case: tests/cases/layout_bad_structure/structure.tcl: *"
} {ok*}

finish
