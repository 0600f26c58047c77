#!/usr/bin/env tclsh
# =============================================================================
# logic.tcl  Runs the counter benches in Icarus and prints their figures
# =============================================================================

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# Compiles the sources into folder/top.vvp, runs it and returns what it
# printed, which is also kept in folder/top.log.
proc logic::simulate {folder top sources} {
    variable root
    set image [file join $folder $top.vvp]
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$files 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    set failed [catch {exec vvp -n $image 2>@1} output]
    set channel [open [file join $folder $top.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "vvp failed on $top: $output"
    }
    return $output
}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

# The count on the one line "name = N" of text.
proc logic::result {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (\[0-9\]+)\$" $line -> value]} {
            error "garbled result line: $line"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no line $name = N"
    }
    if {[llength $values] > 1} {
        error "[llength $values] lines $name = N"
    }
    return [scan [lindex $values 0] %d]
}

# Failed checks of the counter bench. Its count must agree with the FAIL lines.
proc logic::failures {text} {
    if {[result $text checks] == 0} {
        error "the counter bench made no checks"
    }
    set failures [result $text failures]
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $failures} {
        error "the counter bench lists $listed failed checks and counts $failures"
    }
    return $failures
}

# Unknown output bits of the reset test.
proc logic::unknowns {text} {
    if {[result $text samples] == 0} {
        error "the reset test took no samples"
    }
    return [result $text reset_unknowns]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc logic::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder

    set counter [simulate $folder counter_tb {benches/counter_tb.sv rtl/tsense_model.sv rtl/tsense_counter.sv}]
    set reset [simulate $folder reset_tb {benches/reset_tb.sv rtl/tsense_counter.sv}]

    set failures [failures $counter]
    set unknowns [unknowns $reset]
    foreach line [split $counter \n] {
        if {[string match "FAIL *" $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
