# Usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice > MERGED.spice
#
# Magic extracts every finger of a multi-finger MOS as its own device, which makes the RF
# benches about twice as slow. Fingers with the same gate, bulk, length and width whose
# channels join the same two nets are merged into one device of summed width and ng, with
# the junction areas kept on the nets they belong to. Dummies with every terminal on one
# net are dropped. Capacitors, resistors and other lines pass through unchanged.

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        if {$suffix eq ""} {
            return $number
        }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    error "unreadable value '$text'"
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED.spice"
    exit 2
}
set file [open [lindex $argv 0]]
set lines [split [read $file] \n]
close $file

set order {}
set devices [dict create]
set merged 0
set dropped 0
set body {}
set tail {}
foreach line $lines {
    if {[string match +* $line]} {
        puts stderr "continuation lines are not handled: $line"
        exit 1
    }
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match X* $line] || ![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
        if {[string match .ends* $line]} {
            set tail $line
        } else {
            lappend body $line
        }
        continue
    }
    lassign $words name drain gate source bulk
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(.*)$} $word -> key text]} {
            puts stderr "unreadable parameter '$word' in $line"
            exit 1
        }
        dict set params $key $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            puts stderr "no $key in $line"
            exit 1
        }
    }
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        incr dropped
        continue
    }
    set channel [lsort [list $drain $source]]
    set id [list $model $gate $bulk $channel [dict get $params l] [dict get $params w]]
    set width [value [dict get $params w]]
    if {![dict exists $devices $id]} {
        lappend order $id
        dict set devices $id [dict create name $name drain $drain source $source \
            gate $gate bulk $bulk model $model l [dict get $params l] w 0.0 ng 0 \
            area [dict create $drain 0.0 $source 0.0] perimeter [dict create $drain 0.0 $source 0.0]]
    } else {
        incr merged
    }
    set device [dict get $devices $id]
    dict set device w [expr {[dict get $device w] + $width}]
    dict set device ng [expr {[dict get $device ng] + 1}]
    foreach {net area perimeter} [list $drain ad pd $source as ps] {
        dict set device area $net [expr {[dict get $device area $net] + [value [dict get $params $area]]}]
        dict set device perimeter $net [expr {[dict get $device perimeter $net] + [value [dict get $params $perimeter]]}]
    }
    dict set devices $id $device
}

# OUTPUT
foreach line $body {
    if {[string match .subckt* $line]} {
        puts $line
        foreach id $order {
            set d [dict get $devices $id]
            set drain [dict get $d drain]
            set source [dict get $d source]
            if {$drain eq $source} {
                set ad [expr {[dict get $d area $drain] / 2.0}]
                set as $ad
                set pd [expr {[dict get $d perimeter $drain] / 2.0}]
                set ps $pd
            } else {
                set ad [dict get $d area $drain]
                set as [dict get $d area $source]
                set pd [dict get $d perimeter $drain]
                set ps [dict get $d perimeter $source]
            }
            puts [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [dict get $d name] $drain [dict get $d gate] $source [dict get $d bulk] [dict get $d model] \
                [dict get $d w] [dict get $d l] [dict get $d ng] $ad $as $pd $ps]
        }
    } else {
        puts $line
    }
}
if {$tail ne ""} {
    puts $tail
}
puts stderr "merged $merged fingers, dropped $dropped dummies, [llength $order] devices left"
