# Sizes file against the schematic

cd [file dirname [file dirname [file normalize [info script]]]]
source tests/lib.tcl
source sizing/schematic.tcl
source sizing/sense_amp.tcl

proc read_sizes {path} {
    set reader [interp create -safe]
    $reader eval [sizing::slurp $path]
    set sizes [$reader eval {set sizes}]
    interp delete $reader
    return $sizes
}

set sizes [read_sizes cells/sense_amp/sizes.tcl]

passes "schematic holds the sizes" {
    set count [sizing::compare_schematic [sizing::schematic_devices cells/sense_amp/sense_amp.sch] $sizes $instances]
    puts "     $count instances agree"
}

# Copies of the schematic with one size changed
set text [sizing::slurp cells/sense_amp/sense_amp.sch]
file mkdir build/tests/sizes_schematic
foreach {case from to} {
    width  {name=MNL2\nL=0.15\nW=} {name=MNL2\nL=0.15\nW=9}
    length {name=MIN1\nL=} {name=MIN1\nL=9}
} {
    fails "schematic with another $case" "*in the schematic, the sizes give*" {
        set changed [string map [list [subst $from] [subst $to]] $text]
        if {$changed eq $text} {
            error "the case did not change the schematic"
        }
        set path build/tests/sizes_schematic/$case.sch
        set handle [open $path w]
        puts -nonewline $handle $changed
        close $handle
        sizing::compare_schematic [sizing::schematic_devices $path] $sizes $instances
    }
}
fails "sizes entry with another width" "*in the schematic, the sizes give*" {
    dict set sizes input w 0.5
    sizing::compare_schematic [sizing::schematic_devices cells/sense_amp/sense_amp.sch] $sizes $instances
}
fails "missing schematic" "cannot read*" {
    sizing::schematic_devices tests/cases/no_such.sch
}
fails "schematic without transistors" "no transistor*" {
    sizing::schematic_devices tests/cases/sizes_no_devices.sch
}

finish
