package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches iref_loop.tcl]
set cases [file join $root tests cases]

# SIMULATOR SET-UP
# The stand-ins are ideal, but the script's loads are kit devices, so ngspice needs the
# kit's compact models and a typical header.
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $scratch iref_loop_test_[pid]]
file delete -force $work
file mkdir $work
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set channel [open [file join $work .spiceinit] w]
puts $channel "set num_threads=1"
foreach model {psp103 r3_cmc mosvar} {
    puts $channel "osdi '[file join $kit osdi $model.osdi]'"
}
close $channel
set header [file join $work header.spice]
set channel [open $header w]
puts $channel ".lib [file join $kit models cornerMOSlv.lib] mos_tt\n.temp 27\n.param vdd=1.2"
close $channel

# Run the script on one netlist; return its standard output, or "exit N" when it fails.
proc loop_gain {netlist {header_file ""}} {
    global script work header
    if {$header_file eq ""} {
        set header_file $header
    }
    set folder [file join $work [file rootname [file tail $netlist]]]
    file delete -force $folder
    file mkdir $folder
    set ::env(SPICE_USERINIT_DIR) $work
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header_file
    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec -ignorestderr tclsh $script} output options]} {
        return "exit [lindex [dict get $options -errorcode] end]"
    }
    return $output
}

# Pass when the printed gain lies within 2% of the known one.
proc near {output expected} {
    if {![regexp {^gain = (\S+)$} $output -> value]} {
        return "unexpected output: $output"
    }
    if {abs($value - $expected) > 0.02 * $expected} {
        return "gain $value, expected $expected"
    }
    return ok
}

# KNOWN ANSWERS
test loop-lowpass {peak at the low end of the sweep} -body {
    near [loop_gain $cases/iref_loop_lowpass.spice] 0.5
} -result ok

test loop-bandpass {peak in the middle of the sweep, zero at DC} -body {
    near [loop_gain $cases/iref_loop_bandpass.spice] 0.8
} -result ok

test loop-highpass {peak at the high end, device line continued with +} -body {
    near [loop_gain $cases/iref_loop_highpass.spice] 0.6
} -result ok

# INPUTS THAT MUST FAIL
test loop-dead {no current at IDET in the operating point} -body {
    loop_gain $cases/iref_loop_dead.spice
} -result "exit 1"

test loop-no-device {no XM4 to break at} -body {
    loop_gain $cases/iref_loop_no_device.spice
} -result "exit 1"

test loop-truncated {netlist cut inside the subcircuit} -body {
    loop_gain $cases/iref_loop_truncated.spice
} -result "exit 1"

test loop-missing-netlist {netlist file absent} -body {
    loop_gain $cases/iref_loop_absent.spice
} -result "exit 1"

test loop-missing-header {header file absent} -body {
    loop_gain $cases/iref_loop_lowpass.spice [file join $work absent.spice]
} -result "exit 1"

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
