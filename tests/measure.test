# =============================================================================
# measure.test  Tests of the period, frequency and trim arithmetic
# =============================================================================

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

# -----------------------------------------------------------------------------
# Signals with known answers
# -----------------------------------------------------------------------------

proc sine {frequency stop step} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [expr {0.9 + 0.9 * sin(2 * acos(-1) * $frequency * $time)}]
    }
    return [list $times $values]
}

# Square wave of 30% duty with straight edges of 20 ns, high first.
proc pulse {period stop step} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        set phase [expr {fmod($time, $period)}]
        set high [expr {0.3 * $period}]
        if {$phase < 20e-9} {
            set value [expr {1.8 * $phase / 20e-9}]
        } elseif {$phase < $high} {
            set value 1.8
        } elseif {$phase < $high + 20e-9} {
            set value [expr {1.8 * (1 - ($phase - $high) / 20e-9)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Table of a 250 kHz sine and a proxy that steps down by 1% at 10 us.
proc table {stop} {
    lassign [sine 250e3 $stop 10e-9] times values
    set proxy {}
    foreach time $times {
        lappend proxy [expr {$time < 10e-6 ? 0.0545 : 0.0540}]
    }
    return [dict create time $times osc $values proxy $proxy]
}

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

test crossings-sine {a 250 kHz sine crosses mid-rail once a period} -body {
    lassign [sine 250e3 20e-6 10e-9] times values
    set marks [measure::crossings $times $values 0.9 rise]
    set period [expr {([lindex $marks end] - [lindex $marks 0]) / ([llength $marks] - 1)}]
    expr {abs($period / 4e-6 - 1) < 1e-6}
} -result 1

test crossings-edges {rising and falling edges of a 30% pulse are told apart} -body {
    lassign [pulse 4e-6 10e-6 5e-9] times values
    set rise [lindex [measure::crossings $times $values 0.9 rise] 0]
    set fall [lindex [measure::crossings $times $values 0.9 fall] 0]
    list [expr {abs($rise - 10e-9) < 1e-12}] [expr {abs($fall - 1.21e-6) < 1e-12}]
} -result {1 1}

test crossings-bad-edge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {edge must be*}

# -----------------------------------------------------------------------------
# Settled frequency
# -----------------------------------------------------------------------------

test settled-frequency {the frequency counts only periods after the step} -body {
    set result [measure::settled_frequency [table 40e-6] osc proxy 0.9 4 3e-4]
    list [expr {abs([dict get $result frequency] / 250e3 - 1) < 1e-6}] \
        [expr {[dict get $result settle_time] > 10e-6}] [dict get $result periods]
} -result {1 1 6}

test settled-too-short {too few periods after settling fail} -body {
    measure::settled_frequency [table 24e-6] osc proxy 0.9 4 3e-4
} -returnCodes error -match glob -result {only * whole periods after settling*}

# Sine whose period steps from 4.000 to 3.988 us (0.3%) at 20 us, with a
# settled proxy, as a run whose transient wanders.
proc wander {stop} {
    set times {}
    set osc {}
    set proxy {}
    set phase 0.0
    set step 10e-9
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend osc [expr {0.9 + 0.9 * sin($phase)}]
        lappend proxy 0.054
        set period [expr {$time < 20e-6 ? 4.0e-6 : 3.988e-6}]
        set phase [expr {$phase + 2 * acos(-1) * $step / $period}]
    }
    return [dict create time $times osc $osc proxy $proxy]
}

test settled-spread-steady {a steady sine has no period spread} -body {
    set result [measure::settled_frequency [table 40e-6] osc proxy 0.9 4 3e-4]
    expr {[dict get $result spread_pct] < 1e-4}
} -result 1

test settled-spread-wander {a period that steps by 0.3% reads a spread of 0.3%} -body {
    set result [measure::settled_frequency [wander 60e-6] osc proxy 0.9 4 1e-5]
    expr {abs([dict get $result spread_pct] - 0.3) < 0.003}
} -result 1

# Table of a 250 kHz sine with two proxies, each stepping by 1% at its own
# time, as a core that settles before or after the legs.
proc two_proxies {stop proxy_step legs_step} {
    lassign [sine 250e3 $stop 10e-9] times values
    set proxy {}
    set legs {}
    foreach time $times {
        lappend proxy [expr {$time < $proxy_step ? 0.0545 : 0.0540}]
        lappend legs [expr {$time < $legs_step ? 1.150 : 1.139}]
    }
    return [dict create time $times osc $values proxy $proxy legs $legs]
}

test settled-later-proxy {the later of two settling proxies decides, in either order} -body {
    set legs_late [measure::settled_frequency [two_proxies 60e-6 10e-6 22e-6] osc {proxy legs} 0.9 4 1e-5]
    set core_late [measure::settled_frequency [two_proxies 60e-6 22e-6 10e-6] osc {proxy legs} 0.9 4 1e-5]
    set core_only [measure::settled_frequency [two_proxies 60e-6 10e-6 22e-6] osc proxy 0.9 4 1e-5]
    list [expr {[dict get $legs_late settle_time] > 22e-6}] [expr {[dict get $core_late settle_time] > 22e-6}] \
        [expr {[dict get $core_only settle_time] < 22e-6}]
} -result {1 1 1}

test settled-no-proxy {an empty list of proxies fails} -body {
    measure::settled_frequency [table 40e-6] osc {} 0.9 4 3e-4
} -returnCodes error -result {no settling proxy given}

test osc-frequency-needs-legs {a table without the legs' proxy fails} -body {
    set table [table 40e-6]
    measure::osc_frequency $table
} -returnCodes error -result {waveform has no column legs}

test settled-missing-column {a missing proxy column fails} -body {
    measure::settled_frequency [dict create time {0 1} osc {0 1}] osc proxy 0.9 4 3e-4
} -returnCodes error -result {waveform has no column proxy}

# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------

# First-order rise to 2 uA with a 2 us time constant from 5 us on.
proc rise {stop step} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [expr {$time < 5e-6 ? 0.0 : 2e-6 * (1 - exp(-($time - 5e-6) / 2e-6))}]
    }
    return [list $times $values]
}

test settle-rise {a first-order rise enters 1% after 4.6 time constants} -body {
    lassign [rise 40e-6 10e-9] times values
    set time [measure::settle_time $times $values 2e-6 0.01 0.0]
    expr {abs($time - (5e-6 + 2e-6 * log(100))) < 1e-9}
} -result 1

test settle-start {the time counts from the given start} -body {
    lassign [rise 40e-6 10e-9] times values
    set time [measure::settle_time $times $values 2e-6 0.01 5e-6]
    expr {abs($time - 2e-6 * log(100)) < 1e-9}
} -result 1

test settle-overshoot {a late excursion above the band restarts the count} -body {
    set time [measure::settle_time {0 1 2 3 4} {0.0 1.0 1.05 1.0 1.0} 1.0 0.01 0]
    expr {$time > 2 && $time <= 3}
} -result 1

test startup-rise {a core that starts gives its settling time} -body {
    lassign [rise 40e-6 10e-9] times values
    set time [measure::startup_time $times $values 2.05e-6 0.05 1e-3 0.01 0.0]
    expr {abs($time - (5e-6 + 2e-6 * log(100))) < 1e-9}
} -result 1

test startup-dead {a core that never starts gives the run length} -body {
    lassign [rise 40e-6 10e-9] times values
    set dead {}
    foreach value $values {
        lappend dead [expr {1e-3 * $value}]
    }
    expr {abs([measure::startup_time $times $dead 2.05e-6 0.05 1e-3 0.01 0.0] - 40e-6) < 1e-12}
} -result 1

test startup-creeping {a core still creeping at the end of the run fails} -body {
    lassign [rise 40e-6 10e-9] times values
    set creeping {}
    foreach time $times value $values {
        lappend creeping [expr {$value * (1 + 0.05 * (1 - exp(-$time / 30e-6)))}]
    }
    measure::startup_time $times $creeping 2.05e-6 0.05 1e-3 0.01 0.0
} -returnCodes error -match glob -result {the drop moves by * over the last tenth*}

test startup-off {a core that settles 20% off the expected drop fails} -body {
    lassign [rise 40e-6 10e-9] times values
    measure::startup_time $times $values 2.5e-6 0.05 1e-3 0.01 0.0
} -returnCodes error -match glob -result {the drop settles at * -20% from the expected*}

test startup-off-high {a core that settles 20% above the expected drop fails} -body {
    lassign [rise 40e-6 10e-9] times values
    measure::startup_time $times $values [expr {2e-6 / 1.2}] 0.05 1e-3 0.01 0.0
} -returnCodes error -match glob -result {the drop settles at * 20% from the expected*}

test startup-late {the time counts from a later start, and a dead core gives the span after it} -body {
    lassign [rise 40e-6 10e-9] times values
    set time [measure::startup_time $times $values 2.05e-6 0.05 1e-3 0.01 3e-6]
    set dead {}
    foreach value $values {
        lappend dead [expr {1e-3 * $value}]
    }
    set span [measure::startup_time $times $dead 2.05e-6 0.05 1e-3 0.01 3e-6]
    list [expr {abs($time - (2e-6 + 2e-6 * log(100))) < 1e-9}] [expr {abs($span - 37e-6) < 1e-12}]
} -result {1 1}

test startup-before {a drop that settles before the start fails} -body {
    lassign [rise 40e-6 10e-9] times values
    measure::startup_time $times $values 2.05e-6 0.05 1e-3 0.01 20e-6
} -returnCodes error -match glob -result {the drop settles before the start*}

# Supply up in a 10 us ramp, down from 40 to 41 us, back from 51 us
proc interrupted {stop step} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        if {$time < 10e-6} {
            set value [expr {3.3 * $time / 10e-6}]
        } elseif {$time < 40e-6} {
            set value 3.3
        } elseif {$time < 41e-6} {
            set value [expr {3.3 * (41e-6 - $time) / 1e-6}]
        } elseif {$time < 51e-6} {
            set value 0.0
        } elseif {$time < 61e-6} {
            set value [expr {3.3 * ($time - 51e-6) / 10e-6}]
        } else {
            set value 3.3
        }
        lappend values $value
    }
    return [list $times $values]
}

test return-known {the return starts where the supply last leaves zero} -body {
    lassign [interrupted 80e-6 1e-9] times values
    expr {abs([measure::supply_return $times $values] - 51.01e-6) < 1e-9}
} -result 1

test return-uninterrupted {a supply that rises only once fails} -body {
    lassign [rise 40e-6 10e-9] times values
    measure::supply_return $times $values
} -returnCodes error -result {the supply rises 1 times, at least twice needed}

test return-dead {a supply that never rises fails} -body {
    measure::supply_return {0 1 2} {0.0 0.0 0.0}
} -returnCodes error -result {the supply never rises}

test settle-never {values that end outside the band fail} -body {
    measure::settle_time {0 1 2} {0.0 0.5 0.9} 1.0 0.01 0
} -returnCodes error -result {values end outside the band}

# -----------------------------------------------------------------------------
# Counter read-back
# -----------------------------------------------------------------------------

# Three bits that read 110 after a strobe at 1 us, and 001 before it.
proc counter_table {} {
    dict create time {0 0.9e-6 1.0e-6 1.1e-6 1.2e-6} \
        valid {0 0 1.8 1.8 0} \
        b2 {0 0 1.8 1.8 1.8} b1 {0 0 1.8 1.8 1.8} b0 {1.8 1.8 0 0 0}
}

test code-read {the code is read after the last strobe} -body {
    lindex [measure::code_at_strobe [counter_table] {b2 b1 b0} valid 50e-9] 0
} -result 6

test code-order {reversed bits read another code} -body {
    lindex [measure::code_at_strobe [counter_table] {b0 b1 b2} valid 50e-9] 0
} -result 3

test code-no-strobe {a strobe that never rises fails} -body {
    set table [counter_table]
    dict set table valid {0 0 0 0 0}
    measure::code_at_strobe $table {b2 b1 b0} valid 50e-9
} -returnCodes error -result {the strobe valid never rises}

test code-late {a strobe too close to the end fails} -body {
    measure::code_at_strobe [counter_table] {b2 b1 b0} valid 1e-6
} -returnCodes error -result {the run ends before the code can be read}

# Counter run on a 50 ns grid. Clock edges cross at 25 ns past each 100 ns
# and reset is released at 1075 ns, so edge m after reset crosses at
# 1025 + 100 m ns. The strobe of window k follows edge 400 k + 65, and the
# count bits change with it. Rising edges of osc cross at the given times
# (75 ns past a 100 ns step, between clock edges), and each lasts 50 ns.
# Window k samples osc from 40000 k - 39175 to 40000 k + 825 ns.
proc counter_run {rises counts bits} {
    set columns {time clk_a rst_a valid_a osc proxy legs}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend columns c$i
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set strobes {}
    foreach count $counts k [lsearch -all $counts *] {
        lappend strobes [expr {40000 * ($k + 1) + 7575}] $count
    }
    set stop [expr {[lindex $strobes end-1] + 500}]
    set highs {}
    foreach rise $rises {
        lappend highs [expr {$rise + 25}]
    }
    set code 0
    set next 0
    for {set t 0} {$t <= $stop} {incr t 50} {
        dict lappend table time [expr {1e-9 * $t}]
        dict lappend table clk_a [expr {$t % 100 == 50 ? 1.8 : 0.0}]
        dict lappend table rst_a [expr {$t >= 1100 ? 1.8 : 0.0}]
        set strobe 0.0
        foreach {time count} $strobes {
            if {$t >= $time + 25 && $t < $time + 125} {
                set strobe 1.8
            }
            if {$t >= $time + 25} {
                set code $count
            }
        }
        dict lappend table valid_a $strobe
        dict lappend table osc [expr {$t in $highs ? 1.8 : 0.0}]
        dict lappend table proxy 0.054
        dict lappend table legs 1.14
        for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
            dict lappend table c$i [expr {($code >> $i) & 1 ? 1.8 : 0.0}]
        }
    }
    return $table
}

# Rising edges of osc every 4 us, so that every window holds ten
proc steady_rises {stop} {
    set rises {}
    for {set rise 975} {$rise < $stop} {incr rise 4000} {
        lappend rises $rise
    }
    return $rises
}

proc bit_names {bits} {
    set names {}
    for {set i [expr {$bits - 1}]} {$i >= 0} {incr i -1} {
        lappend names c$i
    }
    return $names
}

proc judge {table} {
    set windows [measure::counter_windows $table [bit_names 4] valid_a clk_a rst_a osc 400 64 5e-9]
    set result {}
    foreach window $windows {
        lappend result [list [dict get $window count] [dict get $window low] [dict get $window high]]
    }
    return $result
}

test windows-steady {the first window is left out, and the others hold ten edges} -body {
    judge [counter_run [steady_rises 128000] {9 10 10} 4]
} -result {{10 10 10} {10 10 10}}

test windows-span {a judged window spans 400 clock periods} -body {
    set windows [measure::counter_windows [counter_run [steady_rises 128000] {9 10 10} 4] \
        [bit_names 4] valid_a clk_a rst_a osc 400 64 5e-9]
    expr {abs([dict get [lindex $windows 0] span] - 40e-6) < 1e-12}
} -result 1

# Edges 50 ns before and 50 ns after the last sample of window 2 fall in
# windows 2 and 3, so a latency that is one edge off either way moves one.
test windows-latency {edges beside a window's last sample fall on the right side} -body {
    set rises [lsearch -all -inline -not [steady_rises 128000] 76975]
    set rises [lsort -integer [concat $rises 80775 80875]]
    judge [counter_run $rises {9 10 11} 4]
} -result {{10 10 10} {11 11 11}}

test windows-misplaced {a strobe that ends no window fails} -body {
    set table [counter_run [steady_rises 128000] {9 10 10} 4]
    dict set table valid_a [concat {0.0 0.0 0.0 0.0} [lrange [dict get $table valid_a] 0 end-4]]
    measure::counter_windows $table [bit_names 4] valid_a clk_a rst_a osc 400 64 5e-9
} -returnCodes error -match glob -result {the strobe at * ends no window}

test windows-no-reset {a reset that is never released fails} -body {
    set table [counter_run [steady_rises 128000] {9 10 10} 4]
    dict set table rst_a [lmap value [dict get $table rst_a] {expr {0.0}}]
    measure::counter_windows $table [bit_names 4] valid_a clk_a rst_a osc 400 64 5e-9
} -returnCodes error -result {reset rst_a is released 0 times, not once}

test windows-missing {a table without the clock fails} -body {
    set table [counter_run [steady_rises 128000] {9 10 10} 4]
    measure::counter_windows [dict remove $table clk_a] [bit_names 4] valid_a clk_a rst_a osc 400 64 5e-9
} -returnCodes error -result {waveform has no column clk_a}

test window-errors-order {the worst window is found in both orders} -body {
    set good [dict create count 10 span 40e-6 low 10 high 10]
    set dropped [dict create count 9 span 40e-6 low 10 high 10]
    list [measure::window_errors [list $good $dropped] 250e3] [measure::window_errors [list $dropped $good] 250e3]
} -result {{count 9 expected 10.0 count_error 1.0 missed 1} {count 9 expected 10.0 count_error 1.0 missed 1}}

test window-errors-extra {an edge counted twice is an edge missed too} -body {
    dict get [measure::window_errors [list [dict create count 12 span 40e-6 low 10 high 11]] 250e3] missed
} -result 1

test window-errors-guard {a count within the guard crossings is no miss} -body {
    dict get [measure::window_errors [list [dict create count 10 span 40e-6 low 9 high 11]] 250e3] missed
} -result 0

# -----------------------------------------------------------------------------
# Post script of the whole bench
# -----------------------------------------------------------------------------

set figures [file join [file dirname [file normalize [info script]]] .. scripts figures.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# Runs the whole post on a table in a run folder of its own, and returns
# its exit code and output.
proc whole_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $::figures whole 400 64 2>@1} output]
    return [list $code $output]
}

proc write_table {path table} {
    set channel [open $path w]
    puts $channel " [join [dict keys $table] { }]"
    set columns [dict values $table]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        puts $channel " [join [lmap column $columns {lindex $column $row}] { }]"
    }
    close $channel
}

test post-dropped {a counter that drops one edge reads one edge missed} -body {
    set folder [makeDirectory dropped]
    write_table [file join $folder whole.txt] [counter_run [steady_rises 128000] {9 10 9} 16]
    lassign [whole_post $folder] code output
    list $code [regexp -line -inline {^edges_missed = .*$} $output] \
        [regexp -line -inline {^count_error_lsb = .*$} $output]
} -result {0 {{edges_missed = 1}} {{count_error_lsb = 1}}}

test post-clean {a counter that counts every edge reads none missed} -body {
    set folder [makeDirectory clean]
    write_table [file join $folder whole.txt] [counter_run [steady_rises 128000] {9 10 10} 16]
    lassign [whole_post $folder] code output
    list $code [regexp -line -inline {^edges_missed = .*$} $output] \
        [regexp -line -inline {^windows = .*$} $output]
} -result {0 {{edges_missed = 0}} {{windows = 2}}}

test post-garbled {a garbled table fails} -body {
    set folder [makeDirectory garbled]
    file copy -force [file join $cases whole_garbled.txt] [file join $folder whole.txt]
    lassign [whole_post $folder] code output
    list $code [string match {*no number: 1.8.0*} $output]
} -result {1 1}

test post-missing {a run with no table fails} -body {
    set folder [makeDirectory missing]
    lassign [whole_post $folder] code output
    list $code [string match {*no waveform file*} $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# Trim arithmetic
# -----------------------------------------------------------------------------

test two-point {gain and offset through two known points} -body {
    lassign [measure::two_point -40 100.0 85 200.0] gain offset
    list $gain $offset [measure::reading 150.0 $gain $offset]
} -result {1.25 -165.0 22.5}

test one-point {the gain moves the reading onto the trim point} -body {
    lassign [measure::one_point 27 250.0 -273.15] gain offset
    expr {abs([measure::reading 250.0 $gain $offset] - 27) < 1e-9}
} -result 1

test worst-error-order {the worst error is found in both orders} -body {
    list [measure::worst_error {0 10 20} {0.5 7.0 20.1}] \
        [measure::worst_error {20 10 0} {20.1 7.0 0.5}]
} -result {{-3.0 10} {-3.0 10}}

test worst-error-sign {a positive error beats a smaller negative one} -body {
    list [measure::worst_error {0 10} {-1.0 12.0}] [measure::worst_error {10 0} {12.0 -1.0}]
} -result {{2.0 10} {2.0 10}}

test trim-error {the worst reading error of a straight trim is found} -body {
    measure::trim_error {-40 27 85} {100.0 155.0 200.0} 1.25 -165.0
} -result {1.75 27}

test osc-frequency-missing {a table without osc fails} -body {
    measure::osc_frequency [dict create time {0 1} proxy {0 1}]
} -returnCodes error -result {waveform has no column osc}

test worst-error-empty {empty readings fail} -body {
    measure::worst_error {} {}
} -returnCodes error -match glob -result {*empty}

# Ends 0.3% below the middle at 250 kHz and 830 Hz/K: 750 Hz, 0.904 C
test reading-range-bowed {a reading that bows with the supply reads its range} -body {
    set freqs {249250.0 249812.5 250000.0 249812.5 249250.0}
    expr {abs([measure::reading_range $freqs 830.0] - 750.0 / 830.0) < 1e-9}
} -result 1

test reading-range-order {the range is the same in both orders} -body {
    list [measure::reading_range {249000.0 250000.0 250500.0} 500.0] \
        [measure::reading_range {250500.0 250000.0 249000.0} 500.0]
} -result {3.0 3.0}

test reading-range-slope {a slope that is not positive fails} -body {
    measure::reading_range {249000.0 250000.0} -500.0
} -returnCodes error -result {the slope -500.0 is not positive}

test reading-range-garbled {a frequency that is no number fails} -body {
    measure::reading_range {249000.0 nan2 250000.0} 500.0
} -returnCodes error -result {nan2 is no number}

test default-drift {the drift is the default reading less the two-point one} -body {
    lmap drift [list [measure::default_drift 250000.0 1e-3 -223.0 1.001e-3 -223.0] \
        [measure::default_drift 250000.0 1.001e-3 -223.0 1e-3 -223.0]] {format %.6f $drift}
} -result {0.250000 -0.250000}

# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

test table-read {a wrdata file reads into columns} -body {
    set path [write_file good.txt " time v(osc)\n 0.0 0.0\n 1e-9 1.8\n"]
    dict get [measure::read_table $path] v(osc)
} -result {0.0 1.8}

test table-missing {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no waveform file*}

test table-garbled {a value that is no number fails} -body {
    set path [write_file garbled.txt " time v(osc)\n 0.0 0.0\n 1e-9 1.8x\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {*no number: 1.8x}

test table-short-line {a line with a missing value fails} -body {
    set path [write_file short.txt " time v(osc)\n 0.0 0.0\n 1e-9\n"]
    measure::read_table $path
} -returnCodes error -match glob -result {line 3 * has 1 values for 2 columns}

cleanupTests
