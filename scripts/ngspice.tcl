# =============================================================================
# ngspice.tcl  Batch ngspice runs, a few at a time
# =============================================================================

namespace eval ngspice {
    namespace export run_decks whole_deck
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Runs every deck of folder in batch mode there, at most parallel at once, each
# with its log beside it. Returns the failures: a run whose ngspice exits
# with an error, or whose log holds an error line.
proc ngspice::run_decks {folder decks parallel} {
    variable state
    array unset state
    set state(folder)   $folder
    set state(decks)    $decks
    set state(next)     0
    set state(running)  0
    set state(failures) {}
    set state(done)     0

    if {[llength $decks] == 0} {
        return {}
    }
    cd $folder
    while {$state(next) < min($parallel, [llength $decks])} {
        start $state(next)
        incr state(next)
    }
    vwait [namespace current]::state(done)

    foreach deck $decks {
        set log [file rootname $deck].log
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
            lappend state(failures) "[file tail $deck]: $line"
        }
    }
    return $state(failures)
}

proc ngspice::start {index} {
    variable state
    set deck [lindex $state(decks) $index]
    set channel [open "|ngspice -b [file tail $deck] 2>@1" r]
    set state(log,$index) [open [file rootname $deck].log w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish $index $channel]
    incr state(running)
}

proc ngspice::finish {index channel} {
    variable state
    puts -nonewline $state(log,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $state(log,$index)
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend state(failures) "[file tail [lindex $state(decks) $index]]: $message"
    }
    incr state(running) -1
    if {$state(next) < [llength $state(decks)]} {
        start $state(next)
        incr state(next)
    }
    if {$state(running) == 0} {
        set state(done) 1
    }
}

# Deck of the whole macro at one temperature, as the benches drive it. It
# writes osc, the drop across the core resistor and the gate of the legs'
# NMOS diode (the settling proxies) to a table beside the deck.
proc ngspice::whole_deck {path title temp stop_time} {
    variable root
    set table [file rootname [file tail $path]].txt
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root spice tsense.spice]"
    puts $channel ".temp $temp"
    puts $channel ".param tramp = 1u"
    puts $channel ".include [file join $root benches drive.spi]"
    puts $channel "vdda vdda 0 pwl(0 0 {tramp} {vdd})"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "save osc xdut.xcore.r8 xdut.xcore.e8 xdut.xcore.vgn"
    puts $channel "tran 2n $stop_time"
    puts $channel "let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)"
    puts $channel "let legs  = v(xdut.xcore.vgn)"
    puts $channel "wrdata $table osc proxy legs"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}
