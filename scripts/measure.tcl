# =============================================================================
# measure.tcl  Period, frequency and trim arithmetic for the benches
# =============================================================================

namespace eval measure {
    namespace export read_table crossings period_means settled_frequency settle_time startup_time supply_return \
        code_at_strobe counter_windows window_errors sample osc_frequency two_point one_point reading \
        trim_error worst_error reading_range default_drift figure polyfit polyval line_fit ramp_edges interpolate largest band_power window_variance harmonic_power read_text relaxation_period
}

proc measure::figure {name value} {
    puts [format "%s = %.8g" $name $value]
}

# -----------------------------------------------------------------------------
# Waveform tables
# -----------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "line $row of $path has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "line $row of $path has a value that is no number: $value"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# -----------------------------------------------------------------------------
# Crossings and periods
# -----------------------------------------------------------------------------

# Times at which values cross level on the given edge, interpolated linearly
# between samples.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value > $level && $value <= $level}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            set share [expr {($level - $previous_value) / ($value - $previous_value)}]
            lappend result [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Mean of values over each interval between successive marks, by the
# trapezoidal rule over the samples that lie inside it.
proc measure::period_means {times values marks} {
    set means {}
    foreach start [lrange $marks 0 end-1] stop [lrange $marks 1 end] {
        set area 0.0
        set first_time ""
        foreach time $times value $values {
            if {$time < $start || $time > $stop} {
                continue
            }
            if {$first_time eq ""} {
                set first_time $time
            } else {
                set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
            }
            set previous_time $time
            set previous_value $value
        }
        if {$first_time eq "" || $previous_time == $first_time} {
            error "fewer than two samples between marks $start and $stop"
        }
        lappend means [expr {$area / ($previous_time - $first_time)}]
    }
    return $means
}

# Frequency of signal over whole periods after every proxy has settled. Each
# proxy is averaged over each period, and it has settled from the first
# period from which every later average lies within tolerance of its last
# one. Fails with fewer than min_periods whole periods after the latest of
# them. The spread is the range of those periods over their mean, in %.
proc measure::settled_frequency {table signal proxies level min_periods tolerance} {
    if {[llength $proxies] == 0} {
        error "no settling proxy given"
    }
    foreach name [concat time $signal $proxies] {
        if {![dict exists $table $name]} {
            error "waveform has no column $name"
        }
    }
    set times [dict get $table time]
    set marks [crossings $times [dict get $table $signal] $level rise]
    if {[llength $marks] < 3} {
        error "only [llength $marks] rising crossings of $signal"
    }

    set first 0
    foreach proxy $proxies {
        set means [period_means $times [dict get $table $proxy] $marks]
        set final [lindex $means end]
        if {$final == 0} {
            error "the proxy $proxy ends at zero"
        }
        set settled [expr {[llength $means] - 1}]
        for {set i [expr {[llength $means] - 1}]} {$i >= 0} {incr i -1} {
            if {abs([lindex $means $i] / $final - 1.0) > $tolerance} {
                break
            }
            set settled $i
        }
        set first [expr {max($first, $settled)}]
    }
    set used [lrange $marks $first end]
    set periods [expr {[llength $used] - 1}]
    if {$periods < $min_periods} {
        error "only $periods whole periods after settling, at least $min_periods needed"
    }
    set span [expr {[lindex $used end] - [lindex $used 0]}]
    set lengths {}
    foreach start [lrange $used 0 end-1] stop [lrange $used 1 end] {
        lappend lengths [expr {$stop - $start}]
    }
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths])
        * $periods / $span}]
    return [dict create frequency [expr {$periods / $span}] \
        settle_time [lindex $used 0] periods $periods spread_pct $spread]
}

# Time after which values stay within tolerance of final, measured from
# start. Fails when the last sample is still outside.
proc measure::settle_time {times values final tolerance start} {
    if {$final == 0} {
        error "final value is zero"
    }
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "times and values differ in length or are empty"
    }
    set settled ""
    set previous_time ""
    foreach time $times value $values {
        set inside [expr {abs($value / $final - 1.0) <= $tolerance}]
        if {!$inside} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
            if {$previous_time ne ""} {
                # interpolate the entry into the band
                set band [expr {$final * (1.0 + ($previous_value < $final ? -$tolerance : $tolerance))}]
                set share [expr {($band - $previous_value) / double($value - $previous_value)}]
                set settled [expr {$previous_time + $share * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$settled eq ""} {
        error "values end outside the band"
    }
    return [expr {$settled - $start}]
}

# Start-up time, counted from start, of a core whose drop across R should
# end near expected. The final value is the mean over the last tenth of the
# span from start to the end of the run, which must agree with the tenth
# before it within flat and lie within band of expected (both relative). A
# core that ends below half of expected has not started, and the span is
# returned as a lower bound.
proc measure::startup_time {times values expected band flat tolerance start} {
    if {$expected <= 0} {
        error "expected drop $expected is not positive"
    }
    set stop [lindex $times end]
    set span [expr {$stop - $start}]
    if {$span <= 0} {
        error "the run ends before the start at $start"
    }
    lassign [period_means $times $values \
        [list [expr {$stop - 0.2 * $span}] [expr {$stop - 0.1 * $span}] $stop]] before final
    if {$final < 0.5 * $expected} {
        return $span
    }
    if {abs($final / $before - 1.0) > $flat} {
        error [format "the drop moves by %.3g%% over the last tenth of the run, more than %.3g%%" \
            [expr {100.0 * ($final / $before - 1.0)}] [expr {100.0 * $flat}]]
    }
    if {abs($final / $expected - 1.0) > $band} {
        error [format "the drop settles at %.4g V, %.3g%% from the expected %.4g V, outside %.3g%%" \
            $final [expr {100.0 * ($final / $expected - 1.0)}] $expected [expr {100.0 * $band}]]
    }
    set time [settle_time $times $values $final $tolerance $start]
    if {$time < 0} {
        error "the drop settles before the start at $start"
    }
    return $time
}

# Start of the last return of a supply from zero, taken where it last rises
# through a thousandth of its highest value. The supply must have risen
# once before, so that the run holds an interruption.
proc measure::supply_return {times values} {
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0} {
        error "the supply never rises"
    }
    set rises [crossings $times $values [expr {1e-3 * $high}] rise]
    if {[llength $rises] < 2} {
        error "the supply rises [llength $rises] times, at least twice needed"
    }
    return [lindex $rises end]
}

# -----------------------------------------------------------------------------
# Counter read-back
# -----------------------------------------------------------------------------

# Code on the bit columns (most significant first) at delay after the last
# rising edge of the strobe column. Levels are judged against half of the
# strobe's high level.
proc measure::code_at_strobe {table bits strobe delay} {
    foreach name [concat time $bits $strobe] {
        if {![dict exists $table $name]} {
            error "waveform has no column $name"
        }
    }
    set times [dict get $table time]
    set levels [dict get $table $strobe]
    set high [tcl::mathfunc::max {*}$levels]
    if {$high <= 0} {
        error "the strobe $strobe never rises"
    }
    set edges [crossings $times $levels [expr {0.5 * $high}] rise]
    if {[llength $edges] == 0} {
        error "the strobe $strobe never rises"
    }
    set when [expr {[lindex $edges end] + $delay}]
    if {$when > [lindex $times end]} {
        error "the run ends before the code can be read"
    }
    set code 0
    foreach bit $bits {
        set value [sample $times [dict get $table $bit] $when]
        set code [expr {2 * $code + ($value > 0.5 * $high)}]
    }
    return [list $code [lindex $edges end]]
}

# Judged windows of the counter, each with its count and the rising
# crossings of signal that fell inside it. Each clock edge counts a rise
# that the synchroniser sampled two edges before, and the strobe rises
# stall + 1 edges after a window's last edge, so the window of a strobe at
# edge s samples from edge s - window - stall - 3 to edge s - stall - 3,
# counted from the release of reset. The first window is left out, because
# the synchroniser leaves reset at ones and that window can lose an edge.
# Crossings within guard of either end may fall on either side, so each
# window holds between low and high of them.
proc measure::counter_windows {table bits strobe clock reset signal window stall guard} {
    foreach name [concat time $bits $strobe $clock $reset $signal] {
        if {![dict exists $table $name]} {
            error "waveform has no column $name"
        }
    }
    if {$window < 1 || $stall < 0} {
        error "window $window or stall $stall is out of range"
    }
    set times [dict get $table time]
    set high [tcl::mathfunc::max {*}[dict get $table $clock]]
    if {$high <= 0} {
        error "the clock $clock never rises"
    }
    set level [expr {0.5 * $high}]

    set releases [crossings $times [dict get $table $reset] $level rise]
    if {[llength $releases] != 1} {
        error "reset $reset is released [llength $releases] times, not once"
    }
    set edges {}
    foreach edge [crossings $times [dict get $table $clock] $level rise] {
        if {$edge > [lindex $releases 0]} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 2} {
        error "fewer than two clock edges after reset"
    }
    set half_period [expr {0.5 * ([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set rises [crossings $times [dict get $table $signal] $level rise]

    set result {}
    foreach strobe_time [crossings $times [dict get $table $strobe] $level rise] {
        # edge number s, from 1 at the first edge after reset
        set s 0
        foreach edge $edges {
            if {$edge >= $strobe_time} {
                break
            }
            incr s
        }
        if {$s <= $stall + 1 || ($s - $stall - 1) % $window != 0} {
            error "the strobe at $strobe_time follows clock edge $s, which ends no window"
        }
        if {$s - $stall - 1 < 2 * $window} {
            continue
        }

        set code 0
        set when [expr {$strobe_time + $half_period}]
        if {$when > [lindex $times end]} {
            error "the run ends before the code at $strobe_time can be read"
        }
        foreach bit $bits {
            set code [expr {2 * $code + ([sample $times [dict get $table $bit] $when] > $level)}]
        }

        set start [lindex $edges [expr {$s - $window - $stall - 4}]]
        set stop [lindex $edges [expr {$s - $stall - 4}]]
        set low 0
        set high_count 0
        foreach rise $rises {
            if {$rise > $start + $guard && $rise <= $stop - $guard} {
                incr low
            }
            if {$rise > $start - $guard && $rise <= $stop + $guard} {
                incr high_count
            }
        }
        lappend result [dict create count $code span [expr {$stop - $start}] \
            low $low high $high_count strobe $strobe_time]
    }
    return $result
}

# Worst count error of the windows against freq times each span, and the
# worst number of edges by which a count lies outside its crossings.
proc measure::window_errors {windows freq} {
    if {[llength $windows] == 0} {
        error "no windows"
    }
    set worst_error -1.0
    set worst_missed 0
    foreach window $windows {
        dict with window {
            set expected [expr {$freq * $span}]
            set error [expr {abs($count - $expected)}]
            if {$error > $worst_error} {
                set worst_error $error
                set worst [dict create count $count expected $expected]
            }
            set missed [expr {$count < $low ? $low - $count : ($count > $high ? $count - $high : 0)}]
            set worst_missed [expr {max($worst_missed, $missed)}]
        }
    }
    return [dict merge $worst [dict create count_error $worst_error missed $worst_missed]]
}

# Value at time, interpolated linearly.
proc measure::sample {times values time} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t $times value $values {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $value
            }
            set share [expr {($time - $previous_time) / ($t - $previous_time)}]
            return [expr {$previous_value + $share * ($value - $previous_value)}]
        }
        set previous_time $t
        set previous_value $value
    }
    error "time $time lies beyond the waveform"
}

# Oscillator frequency of a waveform table with osc, proxy and legs columns:
# the threshold is half of the highest osc level, settling is 0.001% of both
# the drop across the core resistor (proxy) and the gate of the legs' NMOS
# diode (legs), and at least four whole periods must follow it. The
# oscillator's own nodes settle about ten times slower than the core, so a
# proxy settled to 0.03% still left the first period 0.03% short at ff. The
# legs' diode gate carries about 30 pF and settles after the core, and with
# the core alone the first periods taken were still 0.03% short at tt.
proc measure::osc_frequency {table} {
    if {![dict exists $table osc]} {
        error "waveform has no column osc"
    }
    set level [expr {0.5 * [tcl::mathfunc::max {*}[dict get $table osc]]}]
    return [settled_frequency $table osc {proxy legs} $level 4 1e-5]
}

# -----------------------------------------------------------------------------
# Trim arithmetic
# -----------------------------------------------------------------------------

# Gain and offset that map the frequencies at two temperatures onto them.
proc measure::two_point {low_temp low_freq high_temp high_freq} {
    if {$high_freq == $low_freq} {
        error "equal frequencies at both trim points"
    }
    set gain [expr {($high_temp - $low_temp) / double($high_freq - $low_freq)}]
    set offset [expr {$low_temp - $gain * $low_freq}]
    return [list $gain $offset]
}

# Gain that maps one frequency onto its temperature with a fixed offset.
proc measure::one_point {temp freq offset} {
    if {$freq == 0} {
        error "zero frequency at the trim point"
    }
    return [list [expr {($temp - $offset) / double($freq)}] $offset]
}

proc measure::reading {freq gain offset} {
    return [expr {$offset + $gain * $freq}]
}

# Reading of freq with the default gain and offset less its reading on the
# line of a two-point trim, in C.
proc measure::default_drift {freq gain offset default_gain default_offset} {
    return [expr {[reading $freq $default_gain $default_offset] - [reading $freq $gain $offset]}]
}

# Worst error over temperature of the frequencies read with gain and offset.
proc measure::trim_error {temps freqs gain offset} {
    set readings {}
    foreach freq $freqs {
        lappend readings [reading $freq $gain $offset]
    }
    return [worst_error $temps $readings]
}

# Largest error of the readings against the temperatures, with its sign
# and the temperature where it occurs.
proc measure::worst_error {temps readings} {
    if {[llength $temps] == 0 || [llength $temps] != [llength $readings]} {
        error "temperatures and readings differ in length or are empty"
    }
    set worst 0.0
    set where [lindex $temps 0]
    foreach temp $temps value $readings {
        set error [expr {$value - $temp}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set where $temp
        }
    }
    return [list $worst $where]
}

# Reading change over a set of frequencies, converted by slope.
proc measure::reading_range {freqs slope} {
    if {[llength $freqs] < 2} {
        error "fewer than two frequencies"
    }
    if {![string is double -strict $slope] || $slope <= 0} {
        error "the slope $slope is not positive"
    }
    foreach freq $freqs {
        if {![string is double -strict $freq]} {
            error "$freq is no number"
        }
    }
    return [expr {([tcl::mathfunc::max {*}$freqs] - [tcl::mathfunc::min {*}$freqs]) / $slope}]
}

# -----------------------------------------------------------------------------
# Fits for the model
# -----------------------------------------------------------------------------

# Least-squares polynomial of the given order through the points, as the
# list of coefficients from the constant term up.
proc measure::polyfit {xs ys order} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "x and y differ in length"
    }
    if {$count <= $order} {
        error "$count points are too few for order $order"
    }

    # normal equations, solved by Gaussian elimination with pivoting
    set size [expr {$order + 1}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set sum($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set sum($row,$column) [expr {$sum($row,$column) + pow($x, $row + $column)}]
            }
            set sum($row,$size) [expr {$sum($row,$size) + $y * pow($x, $row)}]
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($sum($row,$pivot)) > abs($sum($best,$pivot))} {
                set best $row
            }
        }
        if {$sum($best,$pivot) == 0} {
            error "the points do not fix a polynomial of order $order"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $sum($pivot,$column)
            set sum($pivot,$column) $sum($best,$column)
            set sum($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$sum($row,$pivot) / $sum($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set sum($row,$column) [expr {$sum($row,$column) - $factor * $sum($pivot,$column)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {$sum($row,$size) / $sum($row,$row)}]
    }
    return $result
}

proc measure::polyval {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Least-squares line through the samples between from and to, as slope and
# value at time zero.
proc measure::line_fit {times values from to} {
    set xs {}
    set ys {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend xs $time
            lappend ys $value
        }
    }
    if {[llength $xs] < 3} {
        error "fewer than three samples between $from and $to"
    }

    # about the first sample, so that the sums keep their precision
    set origin [lindex $xs 0]
    set shifted {}
    foreach x $xs {
        lappend shifted [expr {$x - $origin}]
    }
    lassign [polyfit $shifted $ys 1] at_origin slope
    return [list $slope [expr {$at_origin - $slope * $origin}]]
}

# Turnarounds of a relaxation ramp. The select signal rises at the top (the
# discharge starts) and falls at the bottom. Each ramp is fitted by a line
# over the middle half of its phase. The delay of an edge runs from the time
# at which the incoming line reaches its threshold to the select crossing,
# and its step is the outgoing line less the incoming one at that crossing.
# Returns the mean slopes, delays and steps over every whole turnaround.
proc measure::ramp_edges {table ramp select level high low} {
    foreach name [list time $ramp $select] {
        if {![dict exists $table $name]} {
            error "waveform has no column $name"
        }
    }
    if {$high <= $low} {
        error "the high threshold $high is not above the low one $low"
    }
    set times [dict get $table time]
    set values [dict get $table $ramp]
    set rises [crossings $times [dict get $table $select] $level rise]
    set falls [crossings $times [dict get $table $select] $level fall]

    set edges {}
    foreach edge $rises {
        lappend edges [list $edge top]
    }
    foreach edge $falls {
        lappend edges [list $edge bottom]
    }
    set edges [lsort -real -index 0 $edges]

    set result [dict create]
    foreach key {slope_up slope_down delay_top delay_bottom step_top step_bottom} {
        dict set result $key {}
    }
    for {set i 1} {$i < [llength $edges] - 1} {incr i} {
        lassign [lindex $edges [expr {$i - 1}]] before kind_before
        lassign [lindex $edges $i] edge kind
        lassign [lindex $edges [expr {$i + 1}]] after kind_after
        if {$kind_before eq $kind || $kind_after eq $kind} {
            error "two $kind edges of $select follow each other"
        }
        set span_in [expr {$edge - $before}]
        set span_out [expr {$after - $edge}]
        lassign [line_fit $times $values [expr {$before + 0.25 * $span_in}] \
            [expr {$before + 0.75 * $span_in}]] slope_in at_zero_in
        lassign [line_fit $times $values [expr {$edge + 0.25 * $span_out}] \
            [expr {$edge + 0.75 * $span_out}]] slope_out at_zero_out
        set threshold [expr {$kind eq "top" ? $high : $low}]
        if {($kind eq "top" && ($slope_in <= 0 || $slope_out >= 0))
            || ($kind eq "bottom" && ($slope_in >= 0 || $slope_out <= 0))} {
            error "the ramp does not turn at the $kind edge at $edge"
        }
        set cross [expr {($threshold - $at_zero_in) / $slope_in}]
        set step [expr {($slope_out * $edge + $at_zero_out) - ($slope_in * $edge + $at_zero_in)}]
        if {$kind eq "top"} {
            dict lappend result slope_up $slope_in
            dict lappend result delay_top [expr {$edge - $cross}]
            dict lappend result step_top $step
        } else {
            dict lappend result slope_down [expr {-$slope_in}]
            dict lappend result delay_bottom [expr {$edge - $cross}]
            dict lappend result step_bottom $step
        }
    }
    dict for {key list} $result {
        if {[llength $list] == 0} {
            error "no whole turnaround gives $key of $ramp"
        }
        dict set result $key [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
    }
    return $result
}

# Value of ys at x, interpolated linearly between the two nearest xs, which
# must rise. Fails outside their range.
proc measure::interpolate {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "x and y differ in length or hold fewer than two points"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x1 <= $x0} {
            error "x does not rise at $x1"
        }
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
}

# Value of largest magnitude in a list, with its sign
proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$value is no number"
        }
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Noise spectra
# -----------------------------------------------------------------------------

# Integral of power over frequency by the trapezoidal rule.
proc measure::band_power {freqs power} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $power]} {
        error "frequencies and powers differ in length or hold fewer than two points"
    }
    set sum 0.0
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            p0 [lrange $power 0 end-1] p1 [lrange $power 1 end] {
        if {$f1 <= $f0} {
            error "frequency does not rise at $f1"
        }
        set sum [expr {$sum + 0.5 * ($p0 + $p1) * ($f1 - $f0)}]
    }
    return $sum
}

# Variance of the mean over one window (kind mean), or of half the
# difference of two successive windows (kind difference), of a signal with
# the given one-sided power spectrum. Above 4/window the grid is too coarse
# for the nulls of the window's response, so its mean envelope is taken.
proc measure::window_variance {freqs power window kind} {
    if {$kind ni {mean difference}} {
        error "kind must be mean or difference, not $kind"
    }
    set weighted {}
    foreach f $freqs p $power {
        set x [expr {acos(-1) * $f * $window}]
        if {$x <= 0} {
            error "frequency $f is not positive"
        }
        if {$f * $window < 4} {
            set weight [expr {$kind eq "mean" ? (sin($x) / $x) ** 2 : 2 * sin($x) ** 4 / $x ** 2}]
        } else {
            set weight [expr {($kind eq "mean" ? 0.5 : 0.75) / $x ** 2}]
        }
        lappend weighted [expr {$p * $weight}]
    }
    return [band_power $freqs $weighted]
}

# Mean power within 5% of each multiple of the fundamental, times its
# weight, summed over the multiples and weights given as a list of pairs.
proc measure::harmonic_power {freqs power fundamental harmonics} {
    set sum 0.0
    foreach {multiple weight} $harmonics {
        set inside 0
        set total 0.0
        foreach f $freqs p $power {
            if {abs(log($f / ($multiple * $fundamental))) < 0.05} {
                incr inside
                set total [expr {$total + $p}]
            }
        }
        if {$inside == 0} {
            error "no point of the spectrum near harmonic $multiple of $fundamental"
        }
        set sum [expr {$sum + $weight * $total / $inside}]
    }
    return $sum
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Period of a relaxation ramp from the terms of ramp_edges and its gap. Each
# ramp runs one delay past its threshold, and each edge adds its step.
proc measure::relaxation_period {edges gap} {
    dict with edges {
        return [expr {($gap + $slope_down * $delay_bottom - $step_bottom) / $slope_up + $delay_top
            + ($gap + $slope_up * $delay_top + $step_top) / $slope_down + $delay_bottom}]
    }
}
