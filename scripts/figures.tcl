#!/usr/bin/env tclsh
# =============================================================================
# figures.tcl  Figures of the benches from their waveform files
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Waveform files lie in the run folder, which signoff names in SIGNOFF_DIR.
proc run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

namespace import measure::figure

# Default conversion, the two-point coefficients of the typical corner.
proc default_trim {} {
    set path [file join [file dirname [file normalize [info script]]] trim_default.tcl]
    if {![file readable $path]} {
        error "no default trim file $path"
    }
    uplevel #0 [list source $path]
    return [list $::trim_gain $::trim_offset]
}

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# The drop across R must settle within 5% of VT ln 8. The locked corners
# put it 1.2% to 1.4% above, so the band leaves room for the resistor and
# mirror spread and still fails a core that settles at a wrong point.
proc startup {} {
    set table [measure::read_table [run_file startup.txt]]
    figure time_us [expr {1e6 * [core_start $table 0.0]}]
}

# Restart after a supply interruption, timed from the start of the return
proc restart {} {
    set table [measure::read_table [run_file restart.txt]]
    set start [measure::supply_return [dict get $table time] [dict get $table supply]]
    figure return_us [expr {1e6 * $start}]
    figure time_us [expr {1e6 * [core_start $table $start]}]
}

proc core_start {table start} {
    set expected [expr {8.617333e-5 * ($::env(SIGNOFF_TEMP) + 273.15) * log(8)}]
    measure::startup_time [dict get $table time] [dict get $table proxy] $expected 0.05 1e-3 0.01 $start
}

# Counter windows after the first, against the frequency and against the
# edges of osc in the waveform
proc whole {window stall} {
    set table [measure::read_table [run_file whole.txt]]
    set result [measure::osc_frequency $table]
    set freq [dict get $result frequency]
    set bits {}
    for {set i 15} {$i >= 0} {incr i -1} {
        lappend bits c$i
    }
    set windows [measure::counter_windows $table $bits valid_a clk_a rst_a osc $window $stall 5e-9]
    if {[llength $windows] < 2} {
        error "[llength $windows] windows judged, at least 2 needed"
    }
    set errors [measure::window_errors $windows $freq]

    figure freq_khz [expr {1e-3 * $freq}]
    figure period_spread_pct [dict get $result spread_pct]
    figure settle_us [expr {1e6 * [dict get $result settle_time]}]
    figure periods [dict get $result periods]
    figure windows [llength $windows]
    figure count [dict get $errors count]
    figure expected [dict get $errors expected]
    figure count_error_lsb [dict get $errors count_error]
    figure edges_missed [dict get $errors missed]
    lassign [default_trim] gain offset
    figure reading_c [measure::reading $freq $gain $offset]
}

proc untrimmed {} {
    lassign [default_trim] gain offset
    set result [measure::osc_frequency [measure::read_table [run_file untrimmed.txt]]]
    set freq [dict get $result frequency]
    figure freq_khz [expr {1e-3 * $freq}]
    figure error_c [expr {[measure::reading $freq $gain $offset] - $::env(SIGNOFF_TEMP)}]
    figure period_spread_pct [dict get $result spread_pct]
}

# Supply current averaged over the whole periods after settling.
proc current {} {
    set table [measure::read_table [run_file current.txt]]
    set result [measure::osc_frequency $table]
    set start [dict get $result settle_time]
    set stop [expr {$start + [dict get $result periods] / [dict get $result frequency]}]
    set mean [lindex [measure::period_means [dict get $table time] \
        [dict get $table ivdd] [list $start $stop]] 0]
    figure ivdd_ua [expr {1e6 * $mean}]
    figure freq_khz [expr {1e-3 * [dict get $result frequency]}]
}

# Reading change over the supply range at 27 C, the highest frequency less
# the lowest, converted by the slope from 27 to 37 C at the nominal supply
proc supply {} {
    set freqs {}
    foreach vdd {3.135 3.2175 3.3 3.3825 3.465} {
        set label [string map {. p} $vdd]
        set table [measure::read_table [run_file supply_$label.txt]]
        lappend freqs [dict get [measure::osc_frequency $table] frequency]
        figure freq_${label}_khz [expr {1e-3 * [lindex $freqs end]}]
    }
    set nominal [lindex $freqs 2]
    set warm [dict get [measure::osc_frequency [measure::read_table [run_file supply_warm.txt]]] frequency]
    figure freq_warm_khz [expr {1e-3 * $warm}]
    set slope [expr {($warm - $nominal) / 10.0}]
    if {$slope <= 0} {
        error "the frequency does not rise from 27 to 37 C"
    }
    figure slope_hz_per_k $slope
    figure sensitivity_c [measure::reading_range $freqs $slope]
}

# Estimate of one reading's noise from the .noise spectra of the deck: the
# core through the window's average, the leg difference and vhi folded down
# from the harmonics of f, and the comparator's crossings.
proc noise {} {
    set window 15e-3
    set terms [measure::read_text [run_file noise_terms.txt]]
    foreach name {gap fosc slope} {
        if {![regexp -line "^$name = (\\S+)\$" $terms -> value] || ![string is double -strict $value]} {
            error "noise_terms.txt has no number for $name"
        }
        set $name $value
    }
    if {$slope <= 0} {
        error "the frequency does not rise with temperature in the operating points (slope $slope)"
    }

    set core [spectrum noise_core.txt]
    set core_var [measure::window_variance {*}$core $window mean]
    set allan_var [measure::window_variance {*}$core $window difference]

    set odd {}
    foreach multiple {1 3 5 7 9} {
        lappend odd $multiple [expr {8 / (acos(-1) * $multiple) ** 2}]
    }
    set every {}
    foreach multiple {1 2 3 4 5 6 7 8 9 10} {
        lappend every $multiple [expr {2 / $gap ** 2}]
    }
    set fold_var [expr {([measure::harmonic_power {*}[spectrum noise_legs.txt] $fosc $odd]
        + [measure::harmonic_power {*}[spectrum noise_vhi.txt] $fosc $every]) / (2 * $window)}]

    # output noise of the first stage referred to the input by the gain at
    # the lowest frequency, mean of the two thresholds
    set comp_var 0.0
    foreach level {high low} {
        lassign [spectrum noise_comp_$level.txt inoise_spectrum] freqs power input
        set gain [expr {sqrt([lindex $power 0] / [lindex $input 0])}]
        set comp_var [expr {$comp_var + [measure::band_power $freqs $power] / $gain ** 2 / 2}]
    }

    # every crossing moves the rest of the window by twice its noise over
    # the ramp slope, and the 2K crossings of one window add in power
    set periods [expr {$fosc * $window}]
    set core_ppm [expr {1e6 * sqrt($core_var)}]
    set fold_ppm [expr {1e6 * sqrt($fold_var)}]
    set comp_ppm [expr {1e6 * sqrt(2 * $comp_var / $periods) / $gap}]
    set freq_ppm [expr {sqrt($core_ppm ** 2 + $fold_ppm ** 2 + $comp_ppm ** 2)}]
    figure core_ppm $core_ppm
    figure allan_ppm [expr {1e6 * sqrt($allan_var)}]
    figure fold_ppm $fold_ppm
    figure comp_uv [expr {1e6 * sqrt($comp_var)}]
    figure comp_ppm $comp_ppm
    figure freq_ppm $freq_ppm
    figure reading_mc [expr {1e3 * $freq_ppm / (1e6 * $slope)}]
}

# Frequency and power of a noise table, and more power columns if named
proc spectrum {name args} {
    set table [measure::read_table [run_file $name]]
    set result [list [dict get $table frequency]]
    foreach column [concat onoise_spectrum $args] {
        if {![dict exists $table $column]} {
            error "$name has no column $column"
        }
        lappend result [lmap value [dict get $table $column] {expr {$value ** 2}}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

set command [lindex $argv 0]
if {$command ni {startup restart whole untrimmed current supply noise}} {
    puts stderr "usage: figures.tcl startup|restart|whole WINDOW STALL|untrimmed|current|supply|noise"
    exit 2
}
if {[catch {$command {*}[lrange $argv 1 end]} message]} {
    puts stderr "figures.tcl $command: $message"
    exit 1
}
