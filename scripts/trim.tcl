#!/usr/bin/env tclsh
# =============================================================================
# trim.tcl  Two-point and one-point trim over nine temperatures
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]

set temps       {-40 -24.375 -8.75 6.875 22.5 38.125 53.75 69.375 85}
set trim_point  27
set parallel    3
set stop_time   60u

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "trim.tcl: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

set all_temps [concat $temps $trim_point]
set decks {}
foreach index [lsearch -all $all_temps *] {
    set temp [lindex $all_temps $index]
    lappend decks [ngspice::whole_deck [file join $folder temp_$index.sp] \
        "tsense trim run $index at $temp C" $temp $stop_time]
}
set failures [ngspice::run_decks $folder $decks $parallel]
if {[llength $failures] > 0} {
    puts stderr "trim.tcl: [join $failures \n]"
    exit 1
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

namespace import measure::figure

if {[catch {
    set freqs {}
    set spreads {}
    foreach index [lsearch -all $all_temps *] {
        set result [measure::osc_frequency [measure::read_table [file join $folder temp_$index.txt]]]
        lappend freqs [dict get $result frequency]
        lappend spreads [dict get $result spread_pct]
    }
    set nine [lrange $freqs 0 end-1]
    set at_trim [lindex $freqs end]

    # two points at the ends of the range
    lassign [measure::two_point [lindex $temps 0] [lindex $nine 0] \
        [lindex $temps end] [lindex $nine end]] gain offset
    lassign [measure::trim_error $temps $nine $gain $offset] error2 where2

    set channel [open [file join $folder coefficients.tcl] w]
    puts $channel "# Two-point trim of the transistors at $env(SIGNOFF_CORNER)"
    puts $channel "set trim_gain   $gain"
    puts $channel "set trim_offset $offset"
    close $channel
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}

figure error2_c [expr {abs($error2)}]
figure error2_at_c $where2
figure period_spread_pct [tcl::mathfunc::max {*}$spreads]
foreach temp $all_temps freq $freqs {
    figure [string map {- m . p} "freq_${temp}_khz"] [expr {1e-3 * $freq}]
}

# The one-point trim keeps the default offset, which the two-point trim at
# tt makes (make trim-default). The default's drift is its reading at 27 C
# less that of this run's two-point line, which stays small at tt only while
# the default is renewed after every change to the design. Without that
# file neither error1_c nor default_drift_c is printed, and their rows stand
# as not measured.
set default [file join $root scripts trim_default.tcl]
if {![file readable $default]} {
    puts stderr "trim.tcl: no $default, so no one-point figure"
    exit 0
}
if {[catch {
    # one point at 27 C with the default offset
    source $default
    lassign [measure::one_point $trim_point $at_trim $trim_offset] gain1 offset1
    lassign [measure::trim_error $temps $nine $gain1 $offset1] error1 where1
    set drift [measure::default_drift $at_trim $gain $offset $trim_gain $trim_offset]
} message]} {
    puts stderr "trim.tcl: $message"
    exit 1
}
figure error1_c [expr {abs($error1)}]
figure error1_at_c $where1
figure default_drift_c [expr {abs($drift)}]
