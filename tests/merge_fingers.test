package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout merge_fingers.tcl]
set cases [file join $root tests cases]

# Run the script; return its standard output, or "exit N" when it fails.
proc merge {args} {
    global script
    if {[catch {exec -ignorestderr tclsh $script {*}$args} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        return "exit $code"
    }
    return $output
}

proc device {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

# MERGING
test merge-width {three 10u fingers become one device of 30u in three fingers} -body {
    set line [device [merge $cases/merge_fingers.spice] X0]
    list [lrange $line 1 5] [regexp -inline {w=\S+} $line] [regexp -inline {ng=\S+} $line]
} -result {{TAIL INA OUTA TAIL sg13_lv_pmos} w=3e-05 ng=3}

test merge-junctions {junction areas stay on their own nets, whatever the finger's orientation} -body {
    set line [device [merge $cases/merge_fingers.spice] X0]
    list [regexp -inline {ad=\S+} $line] [regexp -inline {as=\S+} $line] [regexp -inline {pd=\S+} $line] [regexp -inline {ps=\S+} $line]
} -result {ad=1.1e-11 as=1e-11 pd=4.4e-05 ps=3.9e-05}

test merge-dummies {a dummy with every terminal on one net is dropped, one with its bulk elsewhere is kept} -body {
    set output [merge $cases/merge_fingers.spice]
    list [device $output X1] [device $output X3] [lindex [device $output X4] 4]
} -result {{} {} TAIL}

test merge-passives {capacitors and the subcircuit lines pass unchanged} -body {
    set output [merge $cases/merge_fingers.spice]
    list [device $output X5] [device $output Cw0] [lindex [split $output \n] end]
} -result {{X5 OUTA VDD cap_cmim l=26u w=26u} {Cw0 OUTA VSS 1.5e-15} {.ends pair}}

# BAD INPUT
test merge-garbled {an unreadable value fails} -body {
    merge $cases/merge_fingers_garbled.spice
} -result "exit 1"

test merge-no-width {a device without a width fails} -body {
    merge $cases/merge_fingers_no_width.spice
} -result "exit 1"

test merge-missing {a missing netlist fails} -body {
    merge $cases/no_such_netlist.spice
} -result "exit 1"

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
