#!/usr/bin/env tclsh

set cell iref
set device XM4
set break_inductance 1e9     ;# closes the DC loop, open above 1 mHz
set least_idet 5e-9          ;# below this the operating point is the dead state

proc fail {message} {
    puts stderr "iref_loop: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "can't read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SUBCIRCUIT WITH THE BROKEN GATE
# Continuation lines are joined first, so that every instance is one line.
proc open_loop {text cell device} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set body {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        if {[string equal -nocase [lindex $fields 0] $device]} {
            incr found
            if {[llength $fields] < 6} {
                fail "$device has no gate: '$line'"
            }
            set gate [lindex $fields 2]
            lset fields 2 loop_drive
            set line [join $fields " "]
        }
        lappend body $line
    }
    if {$inside == 0} {
        fail "no subcircuit $cell in the netlist"
    }
    if {$inside == 1} {
        fail "subcircuit $cell has no .ends"
    }
    if {$found != 1} {
        fail "subcircuit $cell holds $found instances named $device"
    }
    if {[lsearch -nocase -exact $ports $gate] >= 0 || [string equal -nocase $gate loop_drive]} {
        fail "the gate net $gate of $device is a port"
    }
    return [list $ports $gate [join [list ".subckt ${cell}_open $ports $gate loop_drive" {*}$body ".ends ${cell}_open"] "\n"]]
}

# INPUTS
set netlist [setting SIGNOFF_NETLIST]
set header [setting SIGNOFF_HEADER]
set folder [setting SIGNOFF_DIR]
if {![file isdirectory $folder]} {
    fail "no folder $folder"
}
lassign [open_loop [slurp $netlist] $cell $device] ports gate broken
if {[llength $ports] != 4} {
    fail "$cell has ports '$ports', not VDD VSS IDET ISUB"
}
slurp $header

# DECK
set cells [file join $folder loop_cells.spice]
set channel [open $cells w]
puts $channel [slurp $netlist]
puts $channel $broken
close $channel

# The loads stand in for the next stages: the detector replica and the subtractor's bias diode.
set deck [file join $folder loop.spice]
set channel [open $deck w]
puts $channel "* $cell loop broken at the gate of $device
.include \"$header\"
.include \"$cells\"
vsupply vdd 0 {vdd}
xdut vdd 0 idet isub return drive ${cell}_open
vdet idet det 0
xdet det det 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
vsub sub isub 0
xsub sub sub vdd vdd sg13_lv_pmos w=20u l=1u ng=1 m=1

lbreak return drive $break_inductance
cinject inject drive 1
vinject inject 0 dc 0 ac 1

.control
op
let loop_idet = i(vdet)
print loop_idet
ac dec 20 0.1 10g
let loop = mag(v(return)/v(drive))
meas ac gain max loop
.endc
.end"
close $channel

# RUN
set log [file join $folder loop.log]
if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
    fail "ngspice failed ($message), see $log"
}
set text [slurp $log]
foreach pattern {{(?im)^\s*error\b.*$} {(?im)^.*\mfailed!?\s*$} {(?im)^.*timestep too small.*$} {(?im)^.*simulation\(s\) aborted.*$}} {
    if {[regexp $pattern $text line]} {
        fail "ngspice: [string trim $line], see $log"
    }
}

# FIGURES
# ngspice's print and meas both write "name = value"; take the last of each.
proc figure {text name log} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $values] == 0} {
        fail "no $name in $log"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        fail "$name is not a number: '$value'"
    }
    return $value
}
set idet [figure $text loop_idet $log]
set gain [figure $text gain $log]
if {$idet < $least_idet} {
    fail "IDET carries [format %.3g $idet] A in the operating point, so the core is off"
}
if {$gain <= 0} {
    fail "gain $gain is not a magnitude"
}
puts "gain = [format %.4f $gain]"
