# Energy split of a candidate by node

# Usage: tclsh doc/topology/energy_split.tcl RUN CORNER
# RUN is the folder of a finished energy_study run (build/topology/NAME_energy).
# The split is run with +100 mV input, in the last of the bench's cycles.

if {$argc != 2} {
    puts stderr "usage: tclsh doc/topology/energy_split.tcl RUN CORNER"
    exit 2
}
lassign $argv run corner
set source [file join $run spec energy_study $corner]
set target [file normalize [file join [file dirname $run] [file tail $run]_split_$corner]]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

foreach file {run.sp cells.spice} {
    if {![file exists [file join $source $file]]} {
        puts stderr "no $file in $source; run the energy_study bench first"
        exit 1
    }
}
file mkdir $target

# Feed each group of PMOS from its own supply, and put ammeters on the
# sources of the NMOS latch and of the input pair
# A PMOS's body goes with its source, so that its drain junction is charged
# through the same ammeter as its channel.
set groups {XMRS reset XMEQ equaliser XMPL platch XMKP keeper XMB1P inverter XMB2P inverter}
set cells {}
foreach line [split [slurp [file join $source cells.spice]] \n] {
    set fields [split $line " "]
    set name [lindex $fields 0]
    foreach {prefix group} $groups {
        if {[string match $prefix* $name] && [lindex $fields 4] eq "VDD"} {
            if {[lindex $fields 3] eq "VDD"} {
                lset fields 3 VDD_$group
            }
            lset fields 4 VDD_$group
        }
    }
    if {[regexp {^XMNL([12])$} $name -> side]} {
        lset fields 3 LATCH_$side
    }
    if {[regexp {^XMIN([12])$} $name -> side]} {
        lset fields 3 INPUT_$side
    }
    set line [join $fields " "]
    if {[string match .ends* $line]} {
        foreach group {reset equaliser platch keeper inverter} {
            lappend cells "VS_$group VDD VDD_$group 0"
        }
        lappend cells "VS_latch_1 LATCH_1 P 0" "VS_latch_2 LATCH_2 Q 0"
        lappend cells "VS_input_1 INPUT_1 TAIL 0" "VS_input_2 INPUT_2 TAIL 0"
    }
    lappend cells $line
}
spit [file join $target cells.spice] [join $cells \n]

# Keep the bench up to its control section and measure the last cycle
set deck [lindex [split [slurp [file join $source run.sp]] \n] 0]
foreach line [lrange [split [slurp [file join $source run.sp]] \n] 1 end] {
    if {[string match .control* $line]} {
        break
    }
    append deck \n $line
}
append deck {
.csparam t_fall={t_delay + (cycles - 1) * (t_high + t_low) + t_high}
.control
alterparam vd = 0.1
reset
tran 2p $&t_end $&t_begin
let vs = v(vdd)[0]
let i_sae = -i(vsae)
let i_sae_out = (i_sae + abs(i_sae)) / 2
meas tran q_sae integ i_sae_out from=$&t_begin to=$&t_end
meas tran q_vdd integ i(vdd) from=$&t_begin to=$&t_end
meas tran q_reset integ i(v.xdut.vs_reset) from=$&t_begin to=$&t_end
meas tran q_platch integ i(v.xdut.vs_platch) from=$&t_begin to=$&t_end
meas tran q_keeper integ i(v.xdut.vs_keeper) from=$&t_begin to=$&t_end
meas tran q_inverter integ i(v.xdut.vs_inverter) from=$&t_begin to=$&t_end
meas tran q_equaliser integ i(v.xdut.vs_equaliser) from=$&t_begin to=$&t_end
let i_latch = i(v.xdut.vs_latch_1) + i(v.xdut.vs_latch_2)
let i_input = i(v.xdut.vs_input_1) + i(v.xdut.vs_input_2)
meas tran q_latch_low integ i_latch from=$&t_fall to=$&t_end
meas tran q_input_low integ i_input from=$&t_fall to=$&t_end
meas tran q_platch_high integ i(v.xdut.vs_platch) from=$&t_begin to=$&t_fall
meas tran q_keeper_high integ i(v.xdut.vs_keeper) from=$&t_begin to=$&t_fall
let e_total = 1e15 * vs * (q_sae - q_vdd)
let e_sae = 1e15 * vs * q_sae
let e_tail = 1e15 * vs * q_input_low
let e_pq = 1e15 * vs * (q_latch_low - q_input_low)
let e_latch = 1e15 * vs * (q_reset + q_platch + q_keeper + q_equaliser) - e_tail - e_pq
let e_output = 1e15 * vs * q_inverter
let e_reset = 1e15 * vs * q_reset
let e_platch = 1e15 * vs * q_platch
let e_platch_high = 1e15 * vs * q_platch_high
let e_keeper = 1e15 * vs * q_keeper
let e_keeper_high = 1e15 * vs * q_keeper_high
print e_total e_sae e_tail e_pq e_latch e_output
print e_reset e_platch e_platch_high e_keeper e_keeper_high
meas tran p_begin find v(xdut.p) at=$&t_begin
meas tran tail_begin find v(xdut.tail) at=$&t_begin
meas tran p_low find v(xdut.p) at=$&t_fall
meas tran xb_min min v(xdut.xb) from=$&t_begin to=$&t_fall
.endc
.end
}
spit [file join $target run.sp] $deck

# Start ngspice with the kit's own init lines
# Without set ngbehavior=hsa ngspice bins multi-finger devices by their total
# width and stops on the NMOS latch.
file copy -force [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $target .spiceinit]

# Run the split
puts "running the energy split of $run at $corner in $target"
set log [file join $target run.log]
cd $target
if {[catch {exec ngspice -b run.sp > $log 2>@1} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
foreach line [split [slurp $log] \n] {
    if {[regexp {^(e_\w+|p_\w+|tail_\w+|xb_\w+|q_\w+)\s*=} $line]} {
        puts $line
    }
}
