# Wiring hand comparison

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
cd [file dirname $here]
set cases tests/cases

# The net of the amplifier to compare
# p is compared because its wiring is li1, met1 and met2 beside the latch
# nodes and q, so most of it is side-wall coupling and area, which the hand
# figure counts. Most of the li1 of tail lies on its own diffusion and its
# met1 and met2 edges run over other conductors, whose fringe to them the
# hand figure leaves out, so tail comes out further from extraction.
set net p
if {[llength $argv] > 0} {
    set net [lindex $argv 0]
}

if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts "FAIL: PYTHON_EXE is not set; point it at a Python with the klayout module"
    exit 1
}

# Run the comparison; its output is the error when it fails
proc compare {args} {
    puts "running checks/wiring_hand.py [join $args]"
    flush stdout
    if {[catch {exec $::env(PYTHON_EXE) checks/wiring_hand.py {*}$args 2>@1} output]} {
        regsub {\nchild process exited abnormally$} $output {} output
        error $output
    }
    return $output
}

proc hand_figure {output} {
    if {![regexp -line {^hand figure \S+ = (\S+) fF$} $output -> value]} {
        error "no hand figure in: $output"
    }
    return $value
}

# One part of the hand figure (substrate, fringe, below, above or sidewall)
proc part {output name} {
    if {![regexp -line "^parts: .*\\m$name (\\S+) fF" $output -> value]} {
        error "no $name part in: $output"
    }
    return $value
}

# Write the stand-in layouts and tech files
set out build/tests/wiring_hand
file mkdir $out
set gds $out/wiring_case.gds
file delete $gds
puts [exec $env(PYTHON_EXE) $cases/wiring_hand_case.py $gds]
set stand_in [list --cell wiring_case --gds $gds]
set shield [list --cell shield_case --gds $gds]

proc tech_variant {name pattern replacement} {
    global cases out
    set handle [open $cases/wiring_hand_no_m4.tech]
    set text [read $handle]
    close $handle
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "no line '$pattern' in $cases/wiring_hand_no_m4.tech"
    }
    set path $out/$name.tech
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set complete [tech_variant complete {^ variants \(\),\(orig\),\(si\)$} " variants (),(orig),(si)\n defaultperimeter   allm4 metal4 36.68"]

# Hand figure of net A from the kit's values (aF/um2, aF/um), with B 0.5 um
# beside its met1:
#   poly outside the diffusion  2 um2 x 106.13 +  6 um x 55.27      =  543.88 aF
#   li1                         1 um2 x  36.99 +  4 um x 40.70
#                             + 1 um x 44.27 over the diffusion      =  244.06 aF
#   met1                        8 um2 x  25.78 + 10 um x 40.57
#                             + 1 um2 x 114.20 over the li1 strip
#                             + 1 um x 59.50 over the li1 strip
#                             + 1 um x 43.10 over the diffusion
#                             + 9 um x 44 / (0.5 + 0.25) to B       = 1356.74 aF
#   met2                        3 um x 37.76 + 1 um2 x 86.19 to C    =  199.47 aF
# 2.34415 fF in all. The li1 over the poly of A, the met1 over the li1 of A
# and the met2 over the met1 of A take nothing. The edges of the poly at the
# gate face A itself. The lower edges of the li1 and the met1 of A lie over
# the diffusion beside the gate, 1 um each, and the lower edge of the met1 over
# the li1 strip, 1 um, and these fringe to them by the side overlap values.
# The edges that lie over the gate or over the li1 or met1 of A (1 um of li1,
# 1 um of met1, 1 um of met2) take nothing.
passes "hand figure of the stand-in net A" {
    set output [compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice]
    near [hand_figure $output] 2.34415 1e-6
    near [part $output substrate] 0.45549 1e-6
    near [part $output fringe] 1.01340 1e-6
    near [part $output below] 0.11420 1e-6
    near [part $output edge_below] 0.14687 1e-6
    near [part $output above] 0.08619 1e-6
    near [part $output sidewall] 0.52800 1e-6
}
passes "hand figure of net B, whatever the comparison" {
    # 10 um2 x 25.78 + 13 um x 40.57 + 9 um x 44 / 0.75 = 1313.21 aF
    catch {compare B {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice} output
    near [hand_figure $output] 1.31321 1e-6
}
passes "the tech file of the failure cases gives the kit's figure once the metal 4 perimeter is in" {
    near [hand_figure [compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice --tech $complete]] 2.34415 1e-6
}

# nearest neighbour only
# S, N and F are 0.2 um apart, so S and F each couple to N alone, whichever
# side the further wire lies: 10 um x 44 / (0.2 + 0.25) = 977.78 aF. The
# lower arm of U faces its own upper arm, which hides V from it.
foreach subject {S F U} {
    passes "side wall of $subject to its nearest neighbour alone" {
        catch {compare $subject {*}$shield --netlist $cases/wiring_hand_high_inside.spice} output
        near [part $output sidewall] 0.97778 1e-5
    }
}

# factor of 1.5 either way
passes "extracted 1.49 times the hand figure" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice
}
fails "extracted 1.51 times the hand figure" "*differ by more than a factor of 1.5" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_past.spice
}
passes "extracted 1/1.49 of the hand figure" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_low_inside.spice
}
fails "extracted 1/1.51 of the hand figure" "*differ by more than a factor of 1.5" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_low_past.spice
}

# inputs that can't be read
fails "missing GDS" "*GDS file *absent.gds is missing" {
    compare A --cell wiring_case --gds $cases/absent.gds --netlist $cases/wiring_hand_high_inside.spice
}
fails "garbled GDS" "*can't read *garbled.gds*" {
    set handle [open $out/garbled.gds w]
    puts $handle "not a GDS stream"
    close $handle
    compare A --cell wiring_case --gds $out/garbled.gds --netlist $cases/wiring_hand_high_inside.spice
}
fails "a net with no label" "*no net labelled D in wiring_case*" {
    compare D {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice
}
fails "a net missing from the netlist" "*checks/wiring.tcl failed*no internal node b in*" {
    compare B {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice
}
fails "missing netlist" "*checks/wiring.tcl failed*netlist *absent.spice is missing*" {
    compare A {*}$stand_in --netlist $cases/absent.spice
}
fails "missing tech file" "*tech file *absent.tech is missing" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice --tech $cases/absent.tech
}
fails "tech file without the default perimeter value of metal 4" "*has no defaultperimeter for allm4" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice --tech $cases/wiring_hand_no_m4.tech
}
fails "tech file without the side-wall value of li1" "*has no defaultsidewall for allli" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice \
        --tech [tech_variant no_li_sidewall {^ defaultsidewall +allli .*$} ""]
}
fails "tech file without the overlap of met2 over li1" "*has no defaultoverlap for allm2 over allli" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice \
        --tech [tech_variant no_m2_li {^ defaultoverlap +allm2 metal2 allli .*$} ""]
}
fails "tech file without the side overlap of met2 over met1" "*has no defaultsideoverlap for allm2 over allm1" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice \
        --tech [tech_variant no_m2_m1_side {^ defaultsideoverlap +allm2 metal2 allm1 .*$} ""]
}
fails "tech file with a garbled side-wall offset" "*can't read 'defaultsidewall*allm1 metal1 44 0.2.5'*" {
    compare A {*}$stand_in --netlist $cases/wiring_hand_high_inside.spice \
        --tech [tech_variant garbled_offset {^ defaultsidewall +allm1 .*$} " defaultsidewall    allm1 metal1 44 0.2.5"]
}

# the amplifier
passes "$net of sense_amp within a factor of 1.5 of its hand figure" {
    puts [compare $net]
}

finish
