#!/usr/bin/env tclsh
# =============================================================================
# wires.tcl  Netlist of a leaf with its estimated wire loads
# =============================================================================
#
# Usage: tclsh xschem/wires.tcl cells/CELL.tcl NETLIST LOADED
#
# Copies the xschem netlist of a leaf and adds a capacitor to vssa for each
# wire line of its device list, before the .ends of the subcircuit.

set wires {}

proc wire {net cap why} {
    if {![regexp {^[0-9.]+[fp]$} $cap]} {
        error "wire load $cap on $net is not a capacitance in f or p"
    }
    lappend ::wires $net $cap
}

# Device lines are no concern here
foreach command {port nfet pfet pnp rhigh rgeneric mim} {
    proc $command {args} {}
}

lassign $argv source netlist loaded
if {$loaded eq ""} {
    puts stderr "usage: wires.tcl cells/CELL.tcl NETLIST LOADED"
    exit 2
}
source $source

set channel [open $netlist r]
set lines [split [read $channel] \n]
close $channel

set ends [lsearch -regexp $lines {^\.ends}]
if {$ends < 0} {
    puts stderr "wires.tcl: no .ends in $netlist"
    exit 1
}
set added {}
set index 0
foreach {net cap} $wires {
    lappend added [format "cwire%d %s vssa %s" [incr index] $net $cap]
}

set channel [open $loaded w]
puts -nonewline $channel [join [concat [lrange $lines 0 [expr {$ends - 1}]] $added [lrange $lines $ends end]] \n]
close $channel
