#!/usr/bin/env tclsh
# =============================================================================
# plots.tcl  Datasheet plots of the transfer and the spread
# =============================================================================

# Usage: tclsh scripts/plots.tcl RECORDS TRIM UNTRIMMED DOC
# RECORDS holds the tables of scripts/transfer.tcl, TRIM and UNTRIMMED the
# output folders of signoff sim for the trim and untrimmed benches, and the
# pictures are written to DOC.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

set corners     {tt ss_cold ff_hot}
set colours     {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
set trim_temps  {-40 -24.375 -8.75 6.875 22.5 38.125 53.75 69.375 85}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/plots.tcl RECORDS TRIM UNTRIMMED DOC"
    exit 1
}
lassign [lmap path $argv {file normalize $path}] records trim untrimmed doc
set work [file join $records plots]
file mkdir $work

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {measure::read_text $path} text]} {
        fail $text
    }
    return $text
}

# Figures printed as "name = value" in a log
proc printed {path name} {
    if {![regexp -line "^$name = (\\S+)\$" [read_text $path] -> value]
        || ![string is double -strict $value]} {
        fail "no figure $name in $path"
    }
    return $value
}

proc write_data {name lines} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# -----------------------------------------------------------------------------
# Model and counter tables
# -----------------------------------------------------------------------------

foreach corner $corners {
    set lines {}
    foreach line [split [read_text [file join $records transfer_$corner.txt]] \n] {
        if {[string match #* $line] || [string match *temp_c* $line] || [string trim $line] eq ""} {
            continue
        }
        lappend lines $line
    }
    if {[llength $lines] != 126} {
        fail "transfer_$corner.txt holds [llength $lines] rows, 126 expected"
    }
    set temps [lmap line $lines {lindex $line 0}]
    set freqs [lmap line $lines {lindex $line 2}]

    # the model's own two-point error, on the frequency, free of the count's step
    lassign [measure::two_point [lindex $temps 0] [lindex $freqs 0] \
        [lindex $temps end] [lindex $freqs end]] gain offset
    set rows {}
    foreach temp $temps freq $freqs line $lines {
        lappend rows "$temp $freq [expr {[measure::reading $freq $gain $offset] - $temp}] [lindex $line 4]"
    }
    set model($corner) [write_data model_$corner.txt $rows]
}

# -----------------------------------------------------------------------------
# Transistor trim runs
# -----------------------------------------------------------------------------

foreach corner $corners {
    set log [file join $trim spec trim $corner command.log]
    set freqs {}
    foreach temp $trim_temps {
        lappend freqs [printed $log [string map {- m . p} "freq_${temp}_khz"]]
    }
    lassign [measure::two_point [lindex $trim_temps 0] [lindex $freqs 0] \
        [lindex $trim_temps end] [lindex $freqs end]] gain offset
    set rows {}
    foreach temp $trim_temps freq $freqs {
        lappend rows "$temp $freq [expr {[measure::reading $freq $gain $offset] - $temp}]"
    }
    set transistors($corner) [write_data transistors_$corner.txt $rows]
}

# -----------------------------------------------------------------------------
# Untrimmed samples
# -----------------------------------------------------------------------------

set errors {}
foreach log [lsort [glob -nocomplain -directory [file join $untrimmed spec untrimmed] tt_sample_*/post.log]] {
    lappend errors [printed $log error_c]
}
if {[llength $errors] < 30} {
    fail "[llength $errors] untrimmed samples under $untrimmed, at least 30 expected"
}
set mean [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
set sum 0.0
foreach error $errors {
    set sum [expr {$sum + ($error - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ([llength $errors] - 1))}]
set spread [write_data untrimmed.txt $errors]

# -----------------------------------------------------------------------------
# Pictures
# -----------------------------------------------------------------------------

proc picture {name body} {
    set script [file join $::work $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 800,500 background rgb 'white' font ',11'"
    puts $channel "set output '[file join $::doc $name.png]'"
    puts $channel "set termoption noenhanced"
    puts $channel "set grid"
    puts $channel "set key top left"
    puts $channel $body
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot on $name: $message"
    }
}

set error_plot {}
set freq_plot {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    lappend error_plot "'$model($corner)' using 1:3 with lines lc rgb '$colour' title '$corner, model'"
    lappend error_plot "'$transistors($corner)' using 1:3 with points pt 7 lc rgb '$colour' title '$corner, transistors'"
    lappend freq_plot "'$model($corner)' using 1:2 with lines lc rgb '$colour' title '$corner, model'"
    lappend freq_plot "'$transistors($corner)' using 1:2 with points pt 7 lc rgb '$colour' title '$corner, transistors'"
}

picture trim_error "
set xlabel 'Temperature (C)'
set ylabel 'Error after a two-point trim (C)'
set xrange \[-40:85\]
set key bottom center
plot [join $error_plot ", \\\n     "]"

picture frequency "
set xlabel 'Temperature (C)'
set ylabel 'Oscillator frequency (kHz)'
set xrange \[-40:85\]
plot [join $freq_plot ", \\\n     "]"

picture untrimmed "
set xlabel 'Error before trim at 27 C, tt (C)'
set ylabel 'Samples'
set style fill solid 0.6
set boxwidth 0.9
set xrange \[-10:10\]
set yrange \[0:*\]
set offsets 0, 0, 2, 0
set key off
bin(x) = floor(x) + 0.5
set arrow from [expr {$mean - 3 * $sigma}], graph 0 to [expr {$mean - 3 * $sigma}], graph 1 nohead dt 2
set arrow from [expr {$mean + 3 * $sigma}], graph 0 to [expr {$mean + 3 * $sigma}], graph 1 nohead dt 2
set label 'mean [format %.2f $mean] C, sigma [format %.2f $sigma] C, [llength $errors] samples, dashed at three sigma' at graph 0.03, graph 0.95
plot '$spread' using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb '#1f77b4' notitle"

puts [format "untrimmed: %d samples, mean %.3f C, sigma %.3f C" [llength $errors] $mean $sigma]
