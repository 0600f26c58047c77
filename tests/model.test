# =============================================================================
# model.test  Tests of the fits behind the model bench
# =============================================================================

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Relaxation ramp with known terms
# -----------------------------------------------------------------------------

# Unit step with a straight 8 ns edge centred on time
proc ramp_step {t time} {
    expr {min(1.0, max(0.0, ($t - $time + 4e-9) / 8e-9))}
}

# Ramp between low and high with unequal slopes, edge delays and edge steps,
# and a select signal with 8 ns edges centred on each turnaround. Samples
# every 2 ns.
proc relaxation {periods up down delay_top delay_bottom step_top step_bottom} {
    set high 1.2
    set low 0.8
    set edges {}
    set time 0.0
    set start $low
    for {set i 0} {$i < $periods} {incr i} {
        set top [expr {$time + ($high - $start) / $up + $delay_top}]
        set peak [expr {$start + $up * ($top - $time) + $step_top}]
        set bottom [expr {$top + ($peak - $low) / $down + $delay_bottom}]
        lappend edges [list $time $start $top $peak $bottom]
        set start [expr {$peak - $down * ($bottom - $top) + $step_bottom}]
        set time $bottom
    }

    set times {}
    set ramp {}
    set select {}
    for {set t 0.0} {$t <= $time} {set t [expr {$t + 2e-9}]} {
        foreach edge $edges {
            lassign $edge begin start top peak bottom
            if {$t >= $begin && $t < $bottom} {
                break
            }
        }
        if {$t < $top} {
            set value [expr {$start + $up * ($t - $begin)}]
        } else {
            set value [expr {$peak - $down * ($t - $top)}]
        }
        set level 0.0
        foreach edge $edges {
            lassign $edge - - rise - fall
            set level [expr {$level + [ramp_step $t $rise] - [ramp_step $t $fall]}]
        }
        lappend times $t
        lappend ramp $value
        lappend select [expr {3.3 * $level}]
    }
    return [dict create time $times vcap $ramp sel $select]
}

set table [relaxation 5 0.25e6 0.20e6 15e-9 8e-9 -3e-3 0.7e-3]

test ramp-known-terms {slopes, delays and steps of a known ramp} -body {
    set edges [measure::ramp_edges $table vcap sel 1.65 1.2 0.8]
    list [near [dict get $edges slope_up] 0.25e6 1] \
        [near [dict get $edges slope_down] 0.20e6 1] \
        [near [dict get $edges delay_top] 15e-9 0.1e-9] \
        [near [dict get $edges delay_bottom] 8e-9 0.1e-9] \
        [near [dict get $edges step_top] -3e-3 2e-5] \
        [near [dict get $edges step_bottom] 0.7e-3 2e-5]
} -result {1 1 1 1 1 1}

test ramp-period {the terms add up to the ramp's own period} -body {
    set edges [measure::ramp_edges $table vcap sel 1.65 1.2 0.8]
    set marks [measure::crossings [dict get $table time] [dict get $table sel] 1.65 rise]
    set measured [expr {([lindex $marks end] - [lindex $marks 0]) / ([llength $marks] - 1)}]
    near [measure::relaxation_period $edges 0.4] $measured 1e-10
} -result 1

test ramp-swapped-thresholds {a swapped high and low threshold fails} -body {
    measure::ramp_edges $table vcap sel 1.65 0.8 1.2
} -returnCodes error -match glob -result {*is not above*}

test ramp-inverted-select {an inverted select does not pass as a ramp} -body {
    set inverted [dict get $table sel]
    set inverted [lmap value $inverted {expr {3.3 - $value}}]
    measure::ramp_edges [dict replace $table sel $inverted] vcap sel 1.65 1.2 0.8
} -returnCodes error -match glob -result {*does not turn*}

test ramp-missing-column {a table without the ramp fails} -body {
    measure::ramp_edges [dict remove $table vcap] vcap sel 1.65 1.2 0.8
} -returnCodes error -match glob -result {*no column vcap*}

test ramp-too-short {one turnaround is not enough} -body {
    measure::ramp_edges [relaxation 1 0.25e6 0.20e6 15e-9 8e-9 0 0] vcap sel 1.65 1.2 0.8
} -returnCodes error -match glob -result {*no whole turnaround*}

# -----------------------------------------------------------------------------
# Polynomials, lines and interpolation
# -----------------------------------------------------------------------------

test polyfit-quadratic {a quadratic is recovered exactly} -body {
    set xs {-67 -40 -10 20 58}
    set ys [lmap x $xs {expr {26870.0 + 12.4 * $x + 0.03 * $x * $x}}]
    lassign [measure::polyfit $xs $ys 2] a0 a1 a2
    list [near $a0 26870.0 1e-6] [near $a1 12.4 1e-9] [near $a2 0.03 1e-12]
} -result {1 1 1}

test polyfit-line {a line of negative slope is recovered} -body {
    lassign [measure::polyfit {1 2 3 4} {5 3 1 -1} 1] a0 a1
    list [near $a0 7 1e-12] [near $a1 -2 1e-12]
} -result {1 1}

test polyfit-too-few {two points do not fix a quadratic} -body {
    measure::polyfit {1 2} {3 4} 2
} -returnCodes error -match glob -result {*too few*}

test polyfit-lengths {x and y of unequal length fail} -body {
    measure::polyfit {1 2 3} {3 4} 1
} -returnCodes error -match glob -result {*differ*}

test polyval-order {coefficients run from the constant term up} -body {
    measure::polyval {1.0 2.0 3.0} 2.0
} -result 17.0

test line-fit-known {slope and value at zero of a sampled line} -body {
    set times {1e-6 2e-6 3e-6 4e-6 5e-6}
    set values [lmap t $times {expr {0.8 - 0.2e6 * $t}}]
    lassign [measure::line_fit $times $values 1.5e-6 5e-6] slope at_zero
    list [near $slope -0.2e6 1e-3] [near $at_zero 0.8 1e-9]
} -result {1 1}

test line-fit-empty {a span with two samples fails} -body {
    measure::line_fit {1 2 3 4} {1 2 3 4} 1.5 3.5
} -returnCodes error -match glob -result {*fewer than three*}

test interpolate-known {linear between the two nearest points} -body {
    measure::interpolate {-40 -35 -30} {8.0e-7 8.2e-7 8.6e-7} -32.5
} -result 8.4e-7

test interpolate-outside {a point outside the range fails} -body {
    measure::interpolate {-40 -35} {1 2} 90
} -returnCodes error -match glob -result {*outside*}

test interpolate-falling {x that does not rise fails} -body {
    measure::interpolate {-35 -40} {1 2} -37
} -returnCodes error -match glob -result {*does not rise*}

test largest-both-orders {the largest magnitude wins in either order} -body {
    list [measure::largest {0.02 -0.041 0.04}] [measure::largest {0.04 -0.041 0.02}] \
        [measure::largest {-0.02 0.041 -0.04}]
} -result {-0.041 -0.041 0.041}

test largest-garbled {a value that is no number fails} -body {
    measure::largest {0.02 nan? 0.01}
} -returnCodes error -match glob -result {*no number*}

cleanupTests
