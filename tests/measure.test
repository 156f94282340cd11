package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches measure.tcl]
set cases [file join $root tests cases]

# Run the script; return its standard output, or "exit N: stderr" when it fails.
proc measure {args} {
    global script
    if {[catch {exec -ignorestderr tclsh $script {*}$args} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        return "exit $code"
    }
    return $output
}

set windows {-:0:3e-6:low set_us:3e-6:9e-6:high clear_us:9e-6:15e-6:low}

# SETTLING
test settle-clean {set and clear of a known waveform} -body {
    measure settle $cases/settle_clean.txt {*}$windows
} -result "set_us = 1.4000\nclear_us = 0.6500"

test settle-glitch {a glitch late in a window counts as the last moment outside} -body {
    measure settle $cases/settle_glitch.txt {*}$windows
} -result "set_us = 3.1800\nclear_us = 0.6500"

test settle-wrong-state {a window that ends in the wrong state prints nothing} -body {
    measure settle $cases/settle_wrong_state.txt {*}$windows
} -result ""

test settle-stopped-after-miss {a run that stops where a window ends wrong prints nothing} -body {
    measure settle $cases/settle_stopped_after_miss.txt {*}$windows
} -result ""

test settle-lead-in {a lead-in that ends high prints nothing} -body {
    measure settle $cases/settle_lead_high.txt {*}$windows
} -result ""

test settle-garbled {an unparsed line fails} -body {
    measure settle $cases/settle_garbled.txt {*}$windows
} -result "exit 1"

test settle-truncated {a run cut short before the windows fails} -body {
    measure settle $cases/settle_truncated.txt {*}$windows
} -result "exit 1"

test settle-missing {a missing file fails} -body {
    measure settle $cases/no_such_file.txt {*}$windows
} -result "exit 1"

test settle-bad-window {a window with no level fails} -body {
    measure settle $cases/settle_clean.txt set_us:3e-6:9e-6
} -result "exit 1"

# TRIP POINTS
test trip-clean {trips referred to the zero-current difference} -body {
    measure trip $cases/trip_clean.txt 1e-5
} -result "rise_mv = 10.0500\nfall_mv = 3.9500\noffset_mv = 7.0000\nhyst_mv = 6.1000"

test trip-stuck {no falling trip fails} -body {
    measure trip $cases/trip_stuck_high.txt 1e-5
} -result "exit 1"

test trip-missing {a missing file fails} -body {
    measure trip $cases/no_such_file.txt 1e-5
} -result "exit 1"

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
