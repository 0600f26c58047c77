#!/usr/bin/env tclsh
# =============================================================================
# transfer.tcl  Full transfer of the model and counter
# =============================================================================

# Usage: tclsh scripts/transfer.tcl FOLDER CORNER...
# FOLDER holds the runs of the model bench (signoff sim --out FOLDER), and
# the parameters.vh of each corner sets the model. The table of each corner is written to
# FOLDER/transfer_CORNER.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set window_s 15e-3

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/transfer.tcl FOLDER CORNER..."
    exit 1
}
set folder [file normalize [lindex $argv 0]]
set corners [lrange $argv 1 end]

proc fail {message} {
    puts stderr "transfer.tcl: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Model and counter in Icarus, one corner at a time
# -----------------------------------------------------------------------------

proc run_corner {corner} {
    set parameters [glob -nocomplain [file join $::folder spec model $corner parameters.vh]]
    if {[llength $parameters] != 1} {
        fail "no parameters.vh of the model bench at $corner under $::folder"
    }
    set work [file join $::folder transfer_$corner]
    file mkdir $work
    file copy -force [lindex $parameters 0] [file join $work parameters.vh]
    if {[catch {
        exec iverilog -g2012 -DMODEL_PARAMETERS -I$work -o [file join $work transfer.vvp] \
            [file join $::root benches transfer_tb.sv] [file join $::root rtl tsense_model.sv] \
            [file join $::root rtl tsense_counter.sv] 2>@1
        set output [exec vvp -n [file join $work transfer.vvp] 2>@1]
    } message]} {
        fail "the run at $corner failed: $message"
    }

    set temps {}
    set counts {}
    set freqs {}
    set slopes {}
    foreach line [split $output \n] {
        if {![string match "transfer *" $line]} {
            continue
        }
        set values [lrange $line 1 end]
        if {[llength $values] != 4} {
            fail "garbled line at $corner: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "garbled line at $corner: $line"
            }
        }
        lassign $values temp count freq slope
        lappend temps $temp
        lappend counts $count
        lappend freqs $freq
        lappend slopes $slope
    }
    if {[llength $temps] != 126} {
        fail "[llength $temps] temperatures at $corner, 126 expected"
    }
    return [list $temps $counts $freqs $slopes]
}

# -----------------------------------------------------------------------------
# Trim and resolution
# -----------------------------------------------------------------------------

puts [format "%-8s %10s %10s %10s %12s %12s" corner error_c at_c lsb_c least_count most_count]
foreach corner $corners {
    lassign [run_corner $corner] temps counts freqs slopes

    # two points at the ends, on the counts
    lassign [measure::two_point [lindex $temps 0] [lindex $counts 0] \
        [lindex $temps end] [lindex $counts end]] gain offset
    set readings {}
    set resolutions {}
    foreach count $counts slope $slopes {
        lappend readings [measure::reading $count $gain $offset]
        lappend resolutions [expr {1.0 / ($slope * $window_s)}]
    }
    lassign [measure::worst_error $temps $readings] worst where

    set channel [open [file join $folder transfer_$corner.txt] w]
    puts $channel "# Model and counter at $corner, two-point trim on the counts at -40 and 85 C"
    puts $channel [format "%8s %8s %12s %10s %10s %10s" temp_c count freq_khz reading_c error_c lsb_c]
    foreach temp $temps count $counts freq $freqs reading $readings resolution $resolutions {
        puts $channel [format "%8.3f %8d %12.4f %10.4f %10.4f %10.5f" $temp $count \
            [expr {1e-3 * $freq}] $reading [expr {$reading - $temp}] $resolution]
    }
    close $channel

    puts [format "%-8s %10.4f %10.3f %10.5f %12d %12d" $corner $worst $where \
        [tcl::mathfunc::max {*}$resolutions] [lindex $counts 0] [lindex $counts end]]
}
