# =============================================================================
# flow.test  Tests of the flow script's report readers
# =============================================================================

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Case text without its banner, as the tools write it
proc case {name} {
    set lines [split [flow::read_file [file join $::cases $name]] \n]
    while {[string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

test number-1 {plain, signed and exponent forms pass} {
    list [flow::number 3.6059 x] [flow::number -0.4210 x] [flow::number 1e-3 x]
} {3.6059 -0.4210 1e-3}

test number-2 {infinite, empty and doubled points fail} {
    list [catch {flow::number INF x}] [catch {flow::number {} x}] \
        [catch {flow::number 3.6.1 x}] [catch {flow::number nan x}]
} {1 1 1 1}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

test drc-1 {five markers of a real report} {
    flow::drc_markers [case flow_drc_5.rpt]
} 5

test drc-2 {an empty report holds no marker} {
    flow::drc_markers ""
} 0

test drc-3 {a split line fails} -body {
    flow::drc_markers [case flow_drc_broken.rpt]
} -returnCodes error -match glob -result {unknown line*}

test drc-4 {a line ahead of the first marker fails} -body {
    flow::drc_markers "\tsrcs: net:net17 net:net25\n"
} -returnCodes error -match glob -result {unknown line*}

test count-1 {the last count stands when counts fall} {
    set log [case flow_route_falling.log]
    list [flow::last_count $log {Number of violations = (\S+?)\.?$} drc] \
        [flow::last_count $log {\[INFO ANT-0002\] Found (\S+) net violations\.$} antenna]
} {5 1}

test count-2 {the last count stands when counts rise} {
    set log [case flow_route_rising.log]
    list [flow::last_count $log {Number of violations = (\S+?)\.?$} drc] \
        [flow::last_count $log {\[INFO ANT-0002\] Found (\S+) net violations\.$} antenna]
} {48 2}

test violations-1 {markers and antenna nets add up} {
    flow::violations [case flow_drc_5.rpt] [case flow_route_falling.log]
} 6

test violations-2 {a report that disagrees with the log fails} -body {
    flow::violations [case flow_drc_5.rpt] [case flow_route_rising.log]
} -returnCodes error -match glob -result {*5 markers but the log counts 48}

test violations-3 {a log without a router count fails} -body {
    flow::violations "" [case flow_timing_slow.log]
} -returnCodes error -match glob -result {no DRC count*}

test violations-4 {a log without an antenna check fails} -body {
    flow::violations "" "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -match glob -result {no antenna count*}

test violations-5 {a garbled count fails} -body {
    flow::violations "" "\[INFO DRT-0199\]   Number of violations = 4x.\n"
} -returnCodes error -match glob -result {garbled DRC count*}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

test slack-1 {setup and hold of a real run} {
    flow::slacks [case flow_timing_slow.log]
} {setup 3.6059 hold 0.6002}

test slack-2 {a negative slack keeps its sign} {
    flow::slacks [case flow_timing_negative.log]
} {setup -0.4210 hold 0.0312}

test slack-3 {no constrained path fails} -body {
    flow::slacks [case flow_timing_unconstrained.log]
} -returnCodes error -match glob -result {garbled setup slack*}

test slack-4 {an unconstrained endpoint fails} -body {
    flow::slacks [case flow_timing_warning.log]
} -returnCodes error -match glob -result {*unconstrained endpoint*}

test slack-5 {a run cut before its summary fails} -body {
    flow::slacks [case flow_timing_cut.log]
} -returnCodes error -match glob -result {expected one worst max slack, found 0}

test slack-6 {a doubled summary fails} -body {
    set log [case flow_timing_slow.log]
    flow::slacks "$log\n$log"
} -returnCodes error -match glob -result {expected one worst max slack, found 2}

# -----------------------------------------------------------------------------
# Inputs, configuration and the flow's tree
# -----------------------------------------------------------------------------

test file-1 {a missing report fails} -body {
    flow::read_file [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no file *}

test config-1 {each corner gets its own Liberty} -setup {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /kit
} -body {
    set text [flow::config]
    list [regexp -line {^export CORNERS += slow fast$} $text] \
        [regexp -line {^export SLOW_LIB_FILES += \S+ss_n40C_1v60\.lib$} $text] \
        [regexp -line {^export FAST_LIB_FILES += \S+ff_100C_1v95\.lib$} $text]
} -cleanup {
    unset env(PDK_ROOT)
    array set env $saved
} -result {1 1 1}

test timing-1 {the derate widens late and shortens early paths} {
    set text [flow::timing_script lib.lib results]
    list [regexp -line {^set_timing_derate -early 0\.95$} $text] \
        [regexp -line {^set_timing_derate -late 1\.05$} $text]
} {1 1}

test changes-1 {new, changed and removed paths are found} {
    lsort [flow::changes {a 1 b 2 c 3} {a 1 b 5 d 4}]
} {b c d}

test changes-2 {an untouched tree has no change} {
    flow::changes {a 1 b 2} {b 2 a 1}
} {}

cleanupTests
