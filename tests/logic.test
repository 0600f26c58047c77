# =============================================================================
# logic.test  Tests of the counter bench runner
# =============================================================================

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# -----------------------------------------------------------------------------
# Counter bench results
# -----------------------------------------------------------------------------

test counter-pass {a passing bench gives no failures} -body {
    logic::failures [case logic_counter_pass.txt]
} -result 0

test counter-fail {every listed failure is counted} -body {
    logic::failures [case logic_counter_fail.txt]
} -result 3

test counter-disagree {a count that differs from the listed failures fails} -body {
    logic::failures [case logic_counter_disagree.txt]
} -returnCodes error -result {the counter bench lists 1 failed checks and counts 2}

test counter-missing {a missing failures line fails} -body {
    logic::failures [case logic_counter_missing.txt]
} -returnCodes error -result {no line failures = N}

test counter-garbled {a fractional failure count fails} -body {
    logic::failures [case logic_counter_garbled.txt]
} -returnCodes error -result {garbled result line: failures = 0.5}

test counter-unchecked {a bench that made no checks fails} -body {
    logic::failures [case logic_counter_unchecked.txt]
} -returnCodes error -result {the counter bench made no checks}

# -----------------------------------------------------------------------------
# Reset test results
# -----------------------------------------------------------------------------

test reset-pass {a clean reset gives no unknowns} -body {
    logic::unknowns [case logic_reset_pass.txt]
} -result 0

test reset-unknown {unknown bits are counted} -body {
    logic::unknowns [case logic_reset_unknown.txt]
} -result 90

test reset-missing {a missing result line fails} -body {
    logic::unknowns [case logic_reset_missing.txt]
} -returnCodes error -result {no line reset_unknowns = N}

test reset-garbled {a result that is no number fails} -body {
    logic::unknowns [case logic_reset_garbled.txt]
} -returnCodes error -result {garbled result line: reset_unknowns = x}

test reset-twice {two result lines fail} -body {
    logic::unknowns [case logic_reset_twice.txt]
} -returnCodes error -result {2 lines reset_unknowns = N}

test reset-unsampled {a test that took no samples fails} -body {
    logic::unknowns [case logic_reset_unsampled.txt]
} -returnCodes error -result {the reset test took no samples}

# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

set folder [file join $logic::root build tests]
file mkdir $folder

test simulate-clean {a bench that ends is run and read} -body {
    logic::unknowns [logic::simulate $folder logic_clean {tests/cases/logic_clean.sv}]
} -result 2

test simulate-broken {a bench that does not compile fails} -body {
    logic::simulate $folder logic_broken {tests/cases/logic_broken.sv}
} -returnCodes error -match glob -result {iverilog failed on logic_broken:*}

test simulate-fatal {a bench that stops with an error fails} -body {
    logic::simulate $folder logic_fatal {tests/cases/logic_fatal.sv}
} -returnCodes error -match glob -result {vvp failed on logic_fatal:*}

test simulate-absent {a missing source fails} -body {
    logic::simulate $folder logic_clean {tests/cases/logic_absent.sv}
} -returnCodes error -match glob -result {iverilog failed on logic_clean:*}

cleanupTests
