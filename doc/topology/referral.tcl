# Referral gains of a candidate's pairs

# Usage: tclsh doc/topology/referral.tcl NAME CORNER
# Each run puts 10 mV in series with the gate of one device of a pair and
# reads the offset bench with no mismatch; the shift over 10 mV is the gain
# that refers that pair's mismatch to the input.

if {$argc != 2} {
    puts stderr "usage: tclsh doc/topology/referral.tcl NAME CORNER"
    exit 2
}
lassign $argv name corner
set root [file normalize [file join [file dirname [info script]] .. ..]]
set source [file join $root doc topology $name.spice]
if {![file exists $source]} {
    # a scan point of make_candidates.tcl --scan
    set source [file join $root build topology scan $name.spice]
}
set folder [file join $root build topology referral_${name}_$corner]
set step_mv 10.0

# Pair sigma in mV from the kit's coefficients
proc pair_sigma {line} {
    regexp {sky130_fd_pr__(\w+)_01v8_lvt} $line -> kind
    regexp {\mL=(\S+)} $line -> length
    regexp {\mW=(\S+)} $line -> width
    set coefficient [expr {$kind eq "nfet" ? 5.456 : 10.89}]
    return [expr {sqrt(2.0) * $coefficient / sqrt($width * $length)}]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the offset of one netlist at the corner
proc offset_of {root netlist out corner} {
    catch {exec signoff sim doc/topology/study.toml offset --schematic --samples 0 --corner $corner -j 1 \
        -D schematic=$netlist --out $out 2>@1} output
    if {![regexp {offset_mv=(\S+?),} $output -> value]} {
        error "no offset from $netlist: $output"
    }
    return $value
}

cd $root
file mkdir $folder
set text [slurp $source]
set total 0.0
foreach device {XMIN1 XMNL1 XMPL1 XMKP1 XMRS1 XMB1N XMB1P} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines "^$device "]
    if {$index < 0} {
        continue
    }
    set card [lindex $lines $index]
    set fields [split $card " "]
    set gate [lindex $fields 2]

    # Drive the gate through a source, so that its threshold moves by the step
    lset fields 2 ${gate}_SHIFTED
    lset lines $index [join $fields " "]
    set lines [linsert $lines [expr {$index + 2}] "VSHIFT ${gate}_SHIFTED $gate ${step_mv}m"]
    set netlist [file join $folder $device.spice]
    set handle [open $netlist w]
    puts -nonewline $handle [join $lines \n]
    close $handle

    puts "running $name with $step_mv mV on the gate of $device at $corner"
    set offset [offset_of $root $netlist [file join $folder $device] $corner]
    set gain [expr {abs($offset) / $step_mv}]
    set sigma [pair_sigma $card]
    set referred [expr {$gain * $sigma}]
    set total [expr {$total + $referred * $referred}]
    puts [format "%s: offset %.3f mV, gain %.3f, pair sigma %.2f mV, referred %.2f mV" \
        $device $offset $gain $sigma $referred]
}
puts [format "%s at %s: sigma from these pairs %.2f mV" $name $corner [expr {sqrt($total)}]]
