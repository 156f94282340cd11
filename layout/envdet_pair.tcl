drc off
load envdet_pair -silent
box values 0 0 0 0

# DRAWING HELPERS

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A stack gets 0.4 um pads on its inner metals, for their minimum area
proc via {cuts x y} {
    set upper {via1 m2 via2 m3 via3 m4 via4 m5}
    foreach cut [lrange $cuts 0 end-1] {
        square [dict get $upper $cut] $x $y 0.2
    }
    foreach cut $cuts {
        square $cut $x $y 0.15
    }
}

proc hbus {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc tag {name layer x y {port 0}} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# One cell per size, gate contact below the channel only
proc device {type w l} {
    global devices
    set key "$type $w $l"
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type scratch w $w l $l nf 1 topc 0 botc 1 guard 0 doports 0
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devices($key)
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    select clear
}

# Tap ring on the centre line x0 y0 x1 y1
proc ring {diff contact width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    rect $diff [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
    rect $diff [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    rect $diff [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
    rect $diff [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    foreach y [list $y0 $y1] {
        rect m1 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
        rect $contact [expr {$x0 + 0.5}] [expr {$y - 0.15}] [expr {$x1 - 0.5}] [expr {$y + 0.15}]
    }
    foreach x [list $x0 $x1] {
        rect m1 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
        rect $contact [expr {$x - 0.15}] [expr {$y0 + 0.5}] [expr {$x + 0.15}] [expr {$y1 - 0.5}]
    }
}

# FLOORPLAN
# From the bottom: the two gate resistors, the MN/MP pair, the detector row, the load row
# in its n-well and the four MIM capacitors. Tracks are Metal3 and risers Metal4. The
# resistors, capacitors and risers of branch A mirror those of branch B about x = 0.

set detector_y 0.0
set mirror_y -7.8
set load_y 13.1
set resistor_y -12.8
set plate_y 23.0

set low {VSS -10.8 SENSE -9.9}                                 ;# under the pair
set gates {VSS -2.6 IBIAS -3.4 GA -4.2 GB -5.0 SENSE -5.8}     ;# between pair and detectors
set drains {VSS 2.6 REP 3.4 OUTA 4.2 OUTB 5.0}                 ;# over the detectors
set load_gates {REP 6.0 OUTA 6.8 OUTB 7.6 VDD 8.6}             ;# under the loads
set load_drains {VDD 17.5 REP 18.3 SENSE 19.1 OUTA 19.9 OUTB 20.7} ;# over the loads

# DETECTOR ROW
# Three 3u/7u fingers of M2 (A) and of M3 (B) and the one of M1 (R), all drains on the left.
# In D A B B R A A B D the centroids of A, B and R all fall on the centre finger.

set nets {
    D {drain VSS source VSS gate VSS}
    A {drain OUTA source VSS gate GA}
    B {drain OUTB source VSS gate GB}
    R {drain REP source VSS gate IBIAS}
}
set order {D A B B R A A B D}
set cell [device sg13_lv_nmos 3 7]
set side 3.69   ;# drain and source strips, l/2 + 0.19 from the gate centre
for {set k 0} {$k < 9} {incr k} {
    set x [expr {($k - 4) * 8.6}]
    set kind [lindex $order $k]
    place $cell $x $detector_y
    foreach {pin dx} [list drain -$side source $side] {
        set track [dict get $drains [dict get $nets $kind $pin]]
        vwire m2 [expr {$x + $dx}] 0.5 [expr {$track + 0.15}]
        via via2 [expr {$x + $dx}] $track
    }
    set track [dict get $gates [dict get $nets $kind gate]]
    vwire m2 $x [expr {$track - 0.15}] -1.6
    via via2 $x $track
}

# MN/MP PAIR
# D N P D, drains and sources up to the detector gate tracks, gates down

set nets {
    D {drain VSS source VSS gate VSS}
    N {drain SENSE source VSS gate SENSE}
    P {drain IBIAS source VSS gate SENSE}
}
set order {D N P D}
set cell [device sg13_lv_nmos 2 4]
set side 2.19
for {set k 0} {$k < 4} {incr k} {
    set x [expr {($k - 1.5) * 5.6}]
    set kind [lindex $order $k]
    place $cell $x $mirror_y
    foreach {pin dx} [list drain -$side source $side] {
        set track [dict get $gates [dict get $nets $kind $pin]]
        vwire m2 [expr {$x + $dx}] [expr {$mirror_y + 0.3}] [expr {$track + 0.15}]
        via via2 [expr {$x + $dx}] $track
    }
    set track [dict get $low [dict get $nets $kind gate]]
    vwire m2 $x [expr {$track - 0.15}] [expr {$mirror_y - 1.1}]
    via via2 $x $track
}

# LOAD ROW
# Two 6u/3u fingers of M4 (A) and of M5 (B), with MR (R) and MQ (Q) in 4u/3u.
# In D A B R Q B A D the loads and the MR-MQ pair share the centre of the row.

set nets {
    D {drain VDD source VDD gate VDD}
    A {drain OUTA source VDD gate OUTA}
    B {drain OUTB source VDD gate OUTB}
    R {drain REP source VDD gate REP}
    Q {drain SENSE source VDD gate REP}
}
set order {D A B R Q B A D}
set side 1.69
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * 5.4}]
    set kind [lindex $order $k]
    set w [expr {$kind in {R Q} ? 4 : 6}]
    place [device sg13_lv_pmos $w 3] $x $load_y
    foreach {pin dx} [list drain -$side source $side] {
        set track [dict get $load_drains [dict get $nets $kind $pin]]
        vwire m2 [expr {$x + $dx}] $load_y [expr {$track + 0.15}]
        via via2 [expr {$x + $dx}] $track
    }
    set track [dict get $load_gates [dict get $nets $kind gate]]
    vwire m2 $x [expr {$track - 0.15}] [expr {$load_y - $w / 2.0 - 0.1}]
    via via2 $x $track
}

# TAPS AND WELL

ring psd psc 0.6 -39.6 -10.8 39.6 2.6
ring nsd nsc 1.0 -22.4 8.6 22.4 17.5
rect nwell -23.3 7.7 23.3 18.4
foreach x {-39.6 39.6} {
    foreach y {-2.6 2.6} {
        via {via1 via2} $x $y
    }
}
foreach x {-9.3 9.3} {
    via {via1 via2} $x -10.8
}
foreach x {-22.4 22.4} {
    foreach y {8.6 17.5} {
        via {via1 via2} $x $y
    }
}

# GATE RESISTORS
# R1 and R2 lie end to end below the pair, IBIAS at the inner ends. Their guard rings are
# tied to the detector ring by Metal1 bridges.

box values 0 0 0 0
magic::gencell sg13g2::rhigh scratch w 0.5 l 60 bar 0
set cell [instance list celldef scratch]
select cell scratch
delete
place $cell -32.45 $resistor_y 90
place $cell 32.45 $resistor_y 90
foreach x {-30 -12 12 30} {
    rect m1 [expr {$x - 0.25}] [expr {$resistor_y + 0.8}] [expr {$x + 0.25}] -10.8
}
foreach {x net} {-2.21 IBIAS 2.21 IBIAS -62.69 GA 62.69 GB} {
    square m2 $x $resistor_y 0.2
    via {via2 via3} $x $resistor_y
    vwire m4 $x [expr {$resistor_y - 0.15}] [expr {[dict get $gates $net] + 0.15}]
    via via3 $x [dict get $gates $net]
}

# MIM CAPACITORS
# C1 (GA, RFA), C3 (OUTA, VDD), C4 (OUTB, VDD), C2 (GB, RFB) from left to right. Each top
# plate leaves on a TopMetal1 tab to a TopVia1 below the capacitor, each bottom plate on a
# Metal5 tab 8 um from it.

box values 0 0 0 0
magic::gencell sg13g2::cap_cmim scratch w 26 l 26
set cell [instance list celldef scratch]
select cell scratch
delete
set centre_y [expr {$plate_y + 13.6}]
foreach x {-45 -15 15 45} {
    place $cell $x $centre_y
    rect m6 [expr {$x - 1.0}] [expr {$plate_y - 2.6}] [expr {$x + 1.0}] [expr {$plate_y + 2.0}]
    square via5 $x [expr {$plate_y - 1.8}] 0.4
    rect m5 [expr {$x - 0.4}] [expr {$plate_y - 3.0}] [expr {$x + 0.4}] [expr {$plate_y - 1.4}]
    via via4 $x [expr {$plate_y - 2.75}]
}
foreach x {-53 -7 7 53} {
    rect m5 [expr {$x - 0.5}] [expr {$plate_y - 3.0}] [expr {$x + 0.5}] [expr {$plate_y + 0.5}]
}
foreach x {-7 7} {
    via via4 $x [expr {$plate_y - 2.75}]
}

# RISERS
# Metal4, with a via at each track of their own net on the way

proc riser {x net y0 y1 args} {
    vwire m4 $x [expr {$y0 - 0.15}] [expr {$y1 + 0.15}]
    foreach tracks $args {
        via via3 $x [dict get $tracks $net]
    }
}

set tab_y [expr {$plate_y - 2.75}]
riser -45 GA [dict get $gates GA] $tab_y $gates
riser 45 GB [dict get $gates GB] $tab_y $gates
riser -15 OUTA [dict get $drains OUTA] $tab_y $drains $load_gates $load_drains
riser 15 OUTB [dict get $drains OUTB] [dict get $load_drains OUTB] $drains $load_gates $load_drains
riser 0 REP [dict get $drains REP] [dict get $load_drains REP] $drains $load_gates $load_drains
riser 4.5 SENSE [dict get $low SENSE] [dict get $load_drains SENSE] $low $gates $load_drains
foreach x {-7 7} {
    riser $x VDD [dict get $load_drains VDD] $tab_y $load_drains
}

# TRACKS

foreach {tracks net x0 x1} [list \
        $low VSS -9.6 9.6 \
        $low SENSE -3.0 4.7 \
        $gates VSS -39.75 39.75 \
        $gates IBIAS -2.41 2.41 \
        $gates GA -62.84 17.35 \
        $gates GB -17.35 62.84 \
        $gates SENSE -5.2 4.7 \
        $drains VSS -39.75 39.75 \
        $drains REP -3.9 0.2 \
        $drains OUTA -29.7 29.7 \
        $drains OUTB -29.7 29.7 \
        $load_gates REP -3.0 3.0 \
        $load_gates OUTA -15.2 15.2 \
        $load_gates OUTB -15.2 15.2 \
        $load_gates VDD -22.55 22.55 \
        $load_drains VDD -22.55 22.55 \
        $load_drains REP -4.6 0.2 \
        $load_drains SENSE 0.8 4.7 \
        $load_drains OUTA -15.4 15.4 \
        $load_drains OUTB -15.4 15.4] {
    hbus [dict get $tracks $net] $x0 $x1
}

# PORTS AND NET NAMES

tag VSS m3 -35 2.6 1
tag VDD m3 -20 17.5 1
tag IBIAS m3 -1.5 -3.4 1
tag OUTA m3 -12 19.9 1
tag OUTB m3 12 20.7 1
tag RFA m5 -53 20.5 1
tag RFB m5 53 20.5 1
tag GA m3 -50 -4.2
tag GB m3 50 -5.0
tag REP m3 -2 3.4
tag SENSE m3 -4 -5.8

# OUTPUT
# Written to the working directory, which is build/layout under make

gds write envdet_pair.gds

# RHIGH IMPLANT MARKERS
# Magic leaves nSD (7/0) and EXTBlock (111/0) out of an rhigh, and without them the kit's
# decks see no resistor. Both are added to the top cell of the GDS as rectangles over each
# resistor's poly grown by 0.18 um, the same outline as its pSD.

proc real8 {bytes} {
    binary scan $bytes cuH14 first digits
    set mantissa [expr {wide("0x$digits")}]
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7F) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc add_markers {file top boxes layers} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    set position 0
    set structure ""
    while {$position < [string length $data]} {
        binary scan $data @${position}SuSu length type
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        switch -- [format %04X $type] {
            0305 {set scale [expr {1e-6 / [real8 [string range $body 8 15]]}]}
            0606 {set structure [string trimright $body "\0"]}
            0700 {if {$structure eq $top} break}
        }
        incr position $length
    }
    set records ""
    foreach layer $layers {
        foreach {x0 y0 x1 y1} $boxes {
            set xy {}
            foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
                lappend xy [expr {round($x * $scale)}] [expr {round($y * $scale)}]
            }
            append records [binary format SS 4 0x0800]
            append records [binary format SSS 6 0x0D02 [lindex $layer 0]]
            append records [binary format SSS 6 0x0E02 [lindex $layer 1]]
            append records [binary format SSI* 44 0x1003 $xy]
            append records [binary format SS 4 0x1100]
        }
    }
    set handle [open $file wb]
    puts -nonewline $handle [string range $data 0 [expr {$position - 1}]]$records[string range $data $position end]
    close $handle
}

set half_length [expr {30.43 + 0.18}]   ;# body and contact heads
set half_width [expr {0.25 + 0.18}]
set boxes {}
foreach x {-32.45 32.45} {
    lappend boxes [expr {$x - $half_length}] [expr {$resistor_y - $half_width}] \
        [expr {$x + $half_length}] [expr {$resistor_y + $half_width}]
}
add_markers envdet_pair.gds envdet_pair $boxes {{7 0} {111 0}}
quit -noprompt
