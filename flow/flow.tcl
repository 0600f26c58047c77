#!/usr/bin/env tclsh
# =============================================================================
# flow.tcl  Counter through the stock OpenROAD flow
# =============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable design   tsense_counter
    variable platform sky130hd
    variable cores    2
    variable derate   0.05

    # Liberty of the locked ss_cold and ff_hot rails. At these voltages the
    # cold ss file is the slower and the hot ff file the faster of the pair.
    variable corners {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_100C_1v95.lib
    }
}

# -----------------------------------------------------------------------------
# Report readers
# -----------------------------------------------------------------------------

proc flow::number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "garbled $what: '$text'"
    }
    return $text
}

# Each marker of the detailed router's report opens with its type line.
proc flow::drc_markers {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs: |bbox = |comment: )} $line]} {
            error "unknown line in the DRC report: '$line'"
        }
    }
    return $count
}

# The router logs a count after every iteration, and check_antennas runs
# again after each repair, so the last line of each stands.
proc flow::last_count {text pattern what} {
    set counts [regexp -all -inline -line $pattern $text]
    if {$counts eq ""} {
        error "no $what in the detailed route log"
    }
    return [number [lindex $counts end] $what]
}

proc flow::violations {report log} {
    set markers [drc_markers $report]
    set logged [last_count $log {Number of violations = (\S+?)\.?$} "DRC count"]
    if {$markers != $logged} {
        error "the DRC report holds $markers markers but the log counts $logged"
    }
    set antennas [last_count $log {\[INFO ANT-0002\] Found (\S+) net violations\.$} "antenna count"]
    return [expr {$markers + $antennas}]
}

# Worst setup and hold slack of one timing run. A warning there means an
# untimed path or a constraint that matched nothing, so it fails the run.
proc flow::slacks {text} {
    if {[regexp -line {^(Warning|Error):.*$|^\[(WARNING|ERROR) .*$} $text problem]} {
        error "timing run: $problem"
    }
    set found {}
    foreach {side name} {max setup min hold} {
        set values [regexp -all -inline -line "^worst slack $side (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "expected one worst $side slack, found [expr {[llength $values] / 2}]"
        }
        dict set found $name [number [lindex $values 1] "$name slack"]
    }
    return $found
}

# -----------------------------------------------------------------------------
# Files and tools
# -----------------------------------------------------------------------------

proc flow::read_file {path} {
    return [measure::read_text $path]
}

proc flow::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Modification time of every file and folder in a tree
proc flow::snapshot {folder} {
    set times [dict create $folder [file mtime $folder]]
    foreach path [glob -nocomplain -directory $folder * .*] {
        if {[file tail $path] in {. ..}} {
            continue
        }
        file lstat $path status
        dict set times $path $status(mtime)
        if {$status(type) eq "directory"} {
            set times [dict merge $times [snapshot $path]]
        }
    }
    return $times
}

proc flow::changes {before after} {
    set changed {}
    dict for {path time} $after {
        if {![dict exists $before $path] || [dict get $before $path] != $time} {
            lappend changed $path
        }
    }
    foreach path [dict keys $before] {
        if {![dict exists $after $path]} {
            lappend changed $path
        }
    }
    return $changed
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trimright [read_file $log]] \n]
        error "[lindex $args 0] failed ($message):\n[join [lrange $lines end-15 end] \n]"
    }
}

# -----------------------------------------------------------------------------
# Flow configuration and timing runs
# -----------------------------------------------------------------------------

proc flow::libraries {} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
}

proc flow::config {} {
    variable root
    variable design
    variable platform
    variable corners
    set lines [list \
        "export DESIGN_NAME       = $design" \
        "export DESIGN_NICKNAME   = $design" \
        "export PLATFORM          = $platform" \
        "export VERILOG_FILES     = [file join $root rtl $design.sv]" \
        "export SDC_FILE          = [file join $root flow $design.sdc]" \
        "export CORE_UTILIZATION  = 30" \
        "export PLACE_DENSITY     = 0.60" \
        "export CORNERS           = [dict keys $corners]"]
    dict for {corner library} $corners {
        lappend lines [format "export %-17s = %s" [string toupper $corner]_LIB_FILES \
            [file join [libraries] $library]]
    }
    lappend lines "export HOLD_SLACK_MARGIN = 0.1"
    return "[join $lines \n]\n"
}

# One run for each corner, with only that corner's Liberty loaded, on
# the parasitics that the flow extracted from the routed design.
proc flow::timing_script {library results} {
    variable root
    variable design
    variable derate
    set lines [list \
        "read_liberty $library" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $root flow $design.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_timing_derate -early [expr {1.0 - $derate}]" \
        "set_timing_derate -late [expr {1.0 + $derate}]" \
        "check_setup -verbose" \
        "report_checks -path_delay max -format full_clock_expanded -digits 3" \
        "report_checks -path_delay min -format full_clock_expanded -digits 3" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4"]
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc flow::main {} {
    variable root
    variable design
    variable platform
    variable cores
    variable corners

    # Tools and kit
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name is not set or is not a folder"
        }
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    dict for {corner library} $corners {
        if {![file isfile [file join [libraries] $library]]} {
            error "missing $corner Liberty $library in the kit"
        }
    }
    set flow_home [file normalize $::env(FLOW_HOME)]

    # Run folder
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    set work [file join $folder work]
    file delete -force $work
    file mkdir $work
    write_file [file join $folder config.mk] [config]

    # Flow environment
    # Flags of a calling make would reach the flow's own variables, so they
    # are dropped. Qt draws the final images and keeps a runtime folder,
    # which is placed in the run folder.
    unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS) ::env(MAKELEVEL)
    set runtime [file join $folder runtime]
    file mkdir $runtime
    file attributes $runtime -permissions 0700
    set ::env(XDG_RUNTIME_DIR) $runtime

    # Stock flow
    # Every output must land under WORK_HOME, so the flow's own tree is
    # compared before and after the run.
    set before [snapshot $flow_home]
    set start [clock milliseconds]
    run [file join $folder make.log] make -C $flow_home \
        DESIGN_CONFIG=[file join $folder config.mk] WORK_HOME=$work \
        NUM_CORES=$cores finish
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    set changed [changes $before [snapshot $flow_home]]
    if {$changed ne ""} {
        error "the flow wrote under FLOW_HOME: [join [lrange $changed 0 9] {, }]"
    }

    # Routing and antenna violations
    set results [file join $work results $platform $design base]
    set reports [file join $work reports $platform $design base]
    set logs    [file join $work logs $platform $design base]
    set figures [dict create violations [violations \
        [read_file [file join $reports 5_route_drc.rpt]] \
        [read_file [file join $logs 5_2_route.log]]]]

    # Slack at each corner
    foreach name {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }
    dict for {corner library} $corners {
        set script [file join $folder timing_$corner.tcl]
        set log [file join $folder timing_$corner.log]
        write_file $script [timing_script [file join [libraries] $library] $results]
        run $log openroad -no_init -no_splash -threads 1 -exit $script
        set slacks [slacks [read_file $log]]
        dict set figures setup_slack_${corner}_ns [dict get $slacks setup]
        dict set figures hold_slack_${corner}_ns  [dict get $slacks hold]
    }

    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "flow run time $seconds s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}
