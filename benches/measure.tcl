#!/usr/bin/env tclsh
# Figures from waveforms that a bench wrote with wrdata (wr_singlescale and wr_vecnames set).
# A file or argument that can't be read ends the run with exit status 1 and no figure.

proc fail {message} {
    puts stderr "measure: $message"
    exit 1
}

proc number {text what} {
    if {![string is double -strict $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# TABLE
proc read_table {path columns} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        fail "$path holds no waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != $columns} {
        fail "$path: header '$header' does not have $columns columns"
    }
    set rows {}
    set previous -Inf
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path line $index: '$line' does not have $columns columns"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "$path line $index"]
        }
        if {[lindex $row 0] < $previous} {
            fail "$path line $index: time runs backwards"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    return $rows
}

# SETTLING
proc inside {value rail level} {
    if {$level eq "high"} {
        return [expr {$value >= 0.9 * $rail}]
    }
    return [expr {$value <= 0.1 * $rail}]
}

# Time from the window's start to the last moment that wake lies outside 10% of its correct
# rail, or "" when wake ends the window outside that band. The file has the columns time,
# wake and the supply.
proc settle_time {rows start stop level} {
    set count 0
    set outside ""
    set entry ""
    set was_inside 1
    set previous ""
    set run_end [lindex $rows end 0]
    foreach row $rows {
        lassign $row time value rail
        if {$time < $start || $time > $stop} {
            continue
        }
        incr count
        set now_inside [inside $value $rail $level]
        if {!$now_inside} {
            set outside $time
            set entry ""
        } elseif {!$was_inside && $previous ne ""} {
            # Interpolate the entry into the band between the last sample outside and this one.
            lassign $previous last_time last_value last_rail
            set edge [expr {$level eq "high" ? 0.9 * $rail : 0.1 * $rail}]
            set span [expr {$value - $last_value}]
            set fraction [expr {$span == 0 ? 1.0 : ($edge - $last_value) / $span}]
            set entry [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set was_inside $now_inside
        set previous $row
    }
    if {$count < 2} {
        fail "window $start to $stop holds fewer than two samples"
    }
    if {$run_end < $stop - 1e-12} {
        fail "the run ends at $run_end, inside window $start to $stop"
    }
    if {!$was_inside} {
        return ""
    }
    if {$outside eq ""} {
        return 0.0
    }
    return [expr {$entry - $start}]
}

# One figure a window NAME:START:STOP:LEVEL. A window named "-" is only checked for its final
# state, and no figure is printed when any window ends in the wrong state. The windows are read
# in order and the first that ends in the wrong state ends the reading, so a run may stop at the
# end of that window; a run that ends inside a window fails.
proc settle {path windows} {
    set rows [read_table $path 3]
    set parsed {}
    foreach window $windows {
        set parts [split $window :]
        if {[llength $parts] != 4} {
            fail "window '$window' is not NAME:START:STOP:LEVEL"
        }
        lassign $parts name start stop level
        if {$level ni {high low}} {
            fail "window '$window': level must be high or low"
        }
        set start [number $start "start of $name"]
        set stop [number $stop "stop of $name"]
        if {$stop <= $start} {
            fail "window '$window' ends before it starts"
        }
        lappend parsed [list $name $start $stop $level]
    }
    set figures {}
    foreach window $parsed {
        lassign $window name start stop level
        set time [settle_time $rows $start $stop $level]
        if {$time eq ""} {
            puts stderr "measure: wake ends window $name ($start to $stop) outside 10% of its $level rail"
            return
        } elseif {$name ne "-"} {
            lappend figures $name [expr {$time * 1e6}]
        }
    }
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

# TRIP POINTS
# Time and vd where wake crosses half its rail going the given way, after the given time. The
# file has the columns time, vd (detector output difference), wake and the supply.
proc crossing {rows direction after} {
    set previous ""
    foreach row $rows {
        lassign $row time vd wake rail
        if {$time < $after} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous last_time last_vd last_wake last_rail
            set half [expr {0.5 * $rail}]
            if {($direction eq "rise" && $last_wake < $half && $wake >= $half) ||
                ($direction eq "fall" && $last_wake > $half && $wake <= $half)} {
                set fraction [expr {($half - $last_wake) / ($wake - $last_wake)}]
                return [list [expr {$last_time + $fraction * ($time - $last_time)}] \
                             [expr {$last_vd + $fraction * ($vd - $last_vd)}]]
            }
        }
        set previous $row
    }
    return ""
}

# Rising and falling trips of wake, referred to vd at the time ZERO with no test current.
proc trip {path zero} {
    set rows [read_table $path 4]
    set zero [number $zero "zero-current time"]
    set reference ""
    foreach row $rows {
        if {[lindex $row 0] >= $zero} {
            set reference [lindex $row 1]
            break
        }
    }
    if {$reference eq ""} {
        fail "no sample at the zero-current time $zero"
    }
    set rise [crossing $rows rise $zero]
    if {$rise eq ""} {
        fail "wake never rises after $zero"
    }
    set fall [crossing $rows fall [lindex $rise 0]]
    if {$fall eq ""} {
        fail "wake never falls after its rising trip"
    }
    set rise_mv [expr {([lindex $rise 1] - $reference) * 1e3}]
    set fall_mv [expr {([lindex $fall 1] - $reference) * 1e3}]
    puts [format "rise_mv = %.4f" $rise_mv]
    puts [format "fall_mv = %.4f" $fall_mv]
    puts [format "offset_mv = %.4f" [expr {($rise_mv + $fall_mv) / 2}]]
    puts [format "hyst_mv = %.4f" [expr {$rise_mv - $fall_mv}]]
}

# MAIN
if {[info script] eq $argv0} {
    set command [lindex $argv 0]
    switch -- $command {
        settle {
            if {[llength $argv] < 3} {
                fail "usage: settle FILE NAME:START:STOP:LEVEL ..."
            }
            settle [lindex $argv 1] [lrange $argv 2 end]
        }
        trip {
            if {[llength $argv] != 3} {
                fail "usage: trip FILE ZERO"
            }
            trip [lindex $argv 1] [lindex $argv 2]
        }
        default {
            fail "unknown command '$command': settle or trip"
        }
    }
}
