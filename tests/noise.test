# =============================================================================
# noise.test  Tests of the window weighting of noise spectra
# =============================================================================

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {value expected share} {
    expr {abs($value / $expected - 1.0) <= $share}
}

# Grid of the noise bench: 100 points a decade from 0.1 Hz to 10 MHz
proc grid {} {
    set freqs {}
    for {set i 0} {$i <= 800} {incr i} {
        lappend freqs [expr {0.1 * 10 ** ($i / 100.0)}]
    }
    return $freqs
}

set freqs [grid]
set window 15e-3

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

# White noise of density N averages to N^2/(2T) over a window of T, and half
# the difference of two windows has the same variance.
test window-white-mean {white noise through the window's average} -body {
    set power [lmap f $freqs {expr {4e-12}}]
    near [measure::window_variance $freqs $power $window mean] [expr {4e-12 / (2 * $window)}] 0.01
} -result 1

test window-white-difference {white noise through two successive windows} -body {
    set power [lmap f $freqs {expr {4e-12}}]
    near [measure::window_variance $freqs $power $window difference] [expr {4e-12 / (2 * $window)}] 0.01
} -result 1

# Flicker noise h/f through the window's average, from 0.1 Hz up: the
# integral of sinc squared over f from x0 = pi 0.1 T gives
# h (ln(1/(2 x0)) + 1.5 - gamma) to within x0 squared.
test window-flicker-mean {flicker noise through the window's average} -body {
    set power [lmap f $freqs {expr {1e-9 / $f}}]
    set x0 [expr {acos(-1) * 0.1 * $window}]
    set expected [expr {1e-9 * (log(1 / (2 * $x0)) + 1.5 - 0.5772156649)}]
    near [measure::window_variance $freqs $power $window mean] $expected 0.01
} -result 1

test band-power-known {a flat band integrates to its width} -body {
    measure::band_power {1e3 2e3 5e3} {2.0 2.0 2.0}
} -result 8000.0

test harmonic-power-weights {each harmonic's mean power takes its own weight} -body {
    set power [lmap f $freqs {expr {$f < 400e3 ? 1.0 : 3.0}}]
    measure::harmonic_power $freqs $power 250e3 {1 0.5 3 2.0}
} -result 6.5

# -----------------------------------------------------------------------------
# Garbled inputs
# -----------------------------------------------------------------------------

test window-kind {an unknown kind fails} -body {
    measure::window_variance {1 2} {1 1} $window median
} -returnCodes error -match glob -result {*mean or difference*}

test window-zero {a zero frequency fails} -body {
    measure::window_variance {0 1 2} {1 1 1} $window mean
} -returnCodes error -match glob -result {*not positive*}

test band-power-falling {a falling frequency fails} -body {
    measure::band_power {2 1} {1 1}
} -returnCodes error -match glob -result {*does not rise*}

test band-power-lengths {unequal lengths fail} -body {
    measure::band_power {1 2 3} {1 1}
} -returnCodes error -match glob -result {*differ*}

test harmonic-power-missing {a harmonic beyond the spectrum fails} -body {
    measure::harmonic_power {1e3 2e3} {1 1} 250e3 {1 1.0}
} -returnCodes error -match glob -result {*no point*}

# The post of the noise bench reads the slope of the operating points, and a
# slope that does not rise, from an operating point in a wrong state, fails.
test post-falling-slope {a frequency that falls with temperature fails the post} -body {
    set folder [makeDirectory falling]
    set channel [open [file join $folder noise_terms.txt] w]
    puts $channel "gap = 0.41\nfosc = 250000\nslope = -0.0021"
    close $channel
    set figures [file join [file dirname [file normalize [info script]]] .. scripts figures.tcl]
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $figures noise 2>@1} output]
    list $code [string match "*does not rise with temperature*" $output]
} -result {1 1}

cleanupTests
