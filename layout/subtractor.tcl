drc off
load subtractor -silent
box values 0 0 0 0

# DRAWING HELPERS

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {cut lower upper x y {height 0.15}} {
    rect $lower [expr {$x - 0.15}] [expr {$y - $height}] [expr {$x + 0.15}] [expr {$y + $height}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {layer y x0 x1} {
    rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc bus {x y0 y1} {
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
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

# Tap ring on the centre line of its contacts: tap is psd or nsd
proc ring {tap x0 y0 x1 y1} {
    set contact [string map {sd sc} $tap]
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect $tap [expr {$a0 - 0.15}] [expr {$b0 - 0.15}] [expr {$a1 + 0.15}] [expr {$b1 + 0.15}]
        rect m1 [expr {$a0 - 0.13}] [expr {$b0 - 0.13}] [expr {$a1 + 0.13}] [expr {$b1 + 0.13}]
        rect $contact [expr {$a0 + 0.4}] [expr {$b0 - 0.08}] [expr {$a1 - 0.4}] [expr {$b1 + 0.08}]
    }
    foreach x [list $x0 $x1] {
        rect $tap [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.13}] [expr {$x + 0.13}] [expr {$y1 + 0.13}]
        rect $contact [expr {$x - 0.08}] [expr {$y0 + 0.4}] [expr {$x + 0.08}] [expr {$y1 - 0.4}]
    }
}

# Ring around a row of gate width w centred on y, reaching x from the centre line; an n-type
# ring sits in an n-well that overlaps it by 0.45 um
proc enclose {tap x y w} {
    set half [expr {$w / 2.0 + 0.97}]
    ring $tap -$x [expr {$y - $half}] $x [expr {$y + $half}]
    if {$tap eq "nsd"} {
        rect nwell [expr {-$x - 0.45}] [expr {$y - $half - 0.45}] [expr {$x + 0.45}] [expr {$y + $half + 0.45}]
    }
}

# Kit device with its origin (the centre of the gates) at x y
proc device {type name x y w l nf} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 topc 1 botc 1 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Gate k and contact k (left of gate k) of a row of nf gates centred on x
proc gate_x {x l nf k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}]
}
proc contact_x {x l nf k} {
    return [expr {[gate_x $x $l $nf $k] - ($l + 0.38) / 2.0}]
}

# Via on the top (side 1) or bottom (side -1) poly contact of a gate. Its Metal1 is kept
# 0.21 um tall, because a taller pad comes within 0.18 um of the drain and source strips.
proc gate_via {x y w side} {
    via via1 m1 m2 $x [expr {$y + $side * ($w / 2.0 + 0.22)}] 0.105
}

# Ties a dummy gate to the contact beside it, over the top of the diffusion
proc tie_dummy {gate contact y w l} {
    set top [expr {$y + $w / 2.0 + 0.325}]
    set half [expr {($l - 0.14) / 2.0 + 0.05}]
    rect m1 [expr {$contact - 0.13}] [expr {$y + $w / 2.0 - 0.3}] [expr {$contact + 0.13}] $top
    if {$gate > $contact} {
        rect m1 [expr {$contact - 0.13}] [expr {$top - 0.21}] [expr {$gate + $half}] $top
    } else {
        rect m1 [expr {$gate - $half}] [expr {$top - 0.21}] [expr {$contact + 0.13}] $top
    }
}

# FLOORPLAN
# Rows from the top: tail and bias (VDD well), input pair (tail well), cascode tops, two rows
# of bottom loads. Nets of side A reach the bus columns on the left and those of side B the
# columns on the right. Both output buses run up past the pair's gate tracks, so INA and INB
# each cross their own output once and the feedback capacitance stays balanced.

set wide 25.6
set column0 20.8
set column1 21.7
set column2 22.6

set tail_y 34.06
set pair_y 21.72
set top_y 11.30
set bottom1_y 5.34
set bottom2_y 0.0

# TAIL AND BIAS ROW
# VDD d T T T T B d(BIAS): contacts VDD VDD tail VDD tail VDD BIAS BIAS

set w 5.0
set l 2.0
set nf 7
device sg13_lv_pmos tailrow 0 $tail_y $w $l $nf
set ring_x [expr {[contact_x 0 $l $nf $nf] + 0.6}]
enclose nsd $ring_x $tail_y $w

set vdd_y [expr {$tail_y + 1.2}]
set tailnet_y $tail_y
set bias_y [expr {$tail_y - 1.2}]
set bias_gate_y [expr {$tail_y + $w / 2.0 + 0.22}]
foreach k {0 1 3 5} {
    via via1 m1 m2 [contact_x 0 $l $nf $k] $vdd_y
}
foreach k {2 4} {
    via via1 m1 m2 [contact_x 0 $l $nf $k] $tailnet_y
}
foreach k {6 7} {
    via via1 m1 m2 [contact_x 0 $l $nf $k] $bias_y
}
foreach k {1 2 3 4 5 6} {
    gate_via [gate_x 0 $l $nf $k] $tail_y $w 1
}
tie_dummy [gate_x 0 $l $nf 0] [contact_x 0 $l $nf 0] $tail_y $w $l
via via1 m1 m2 -$ring_x $vdd_y
via via1 m1 m2 $ring_x $vdd_y
track m2 $vdd_y -$wide [expr {$ring_x + 0.15}]
track m2 $tailnet_y -$column0 $column0
track m2 $bias_y -$column1 [expr {[contact_x 0 $l $nf 7] + 0.15}]
track m2 $bias_gate_y -$wide [expr {[gate_x 0 $l $nf 6] + 0.15}]
via via2 m2 m3 -$column1 $bias_y
via via2 m2 m3 -$column1 $bias_gate_y
bus -$column1 [expr {$bias_y - 0.15}] [expr {$bias_gate_y + 0.15}]
foreach x [list -$column0 $column0] {
    via via2 m2 m3 $x $tailnet_y
}

# INPUT PAIR ROW
# d ABBA ABBA ABBA ABBA ABBA d, a unit being two fingers on a shared drain, sources on tail.
# Both devices then share one centroid, so a linear gradient along the row cancels. The
# dummies and the n-well ring sit on tail, since the pair's bulk is its common source.

set w 10.0
set l 0.5
set nf 42
device sg13_lv_pmos pair 0 $pair_y $w $l $nf
set ring_x [expr {[contact_x 0 $l $nf $nf] + 0.6}]
enclose nsd $ring_x $pair_y $w

set outa_y [expr {$pair_y + 2.5}]
set tailnet_y $pair_y
set outb_y [expr {$pair_y - 2.5}]
set ina_y [expr {$pair_y + $w / 2.0 + 0.22}]
set inb_y [expr {$pair_y - $w / 2.0 - 0.22}]
set tail_contacts [list 0 $nf]
for {set k 1} {$k < $nf} {incr k 2} {
    lappend tail_contacts $k
}
foreach k $tail_contacts {
    via via1 m1 m2 [contact_x 0 $l $nf $k] $tailnet_y
}
for {set unit 0} {$unit < 20} {incr unit} {
    set drain [contact_x 0 $l $nf [expr {2 * $unit + 2}]]
    set first [gate_x 0 $l $nf [expr {2 * $unit + 1}]]
    set second [gate_x 0 $l $nf [expr {2 * $unit + 2}]]
    if {[lsearch {0 3} [expr {$unit % 4}]] >= 0} {
        via via1 m1 m2 $drain $outa_y
        gate_via $first $pair_y $w 1
        gate_via $second $pair_y $w 1
    } else {
        via via1 m1 m2 $drain $outb_y
        gate_via $first $pair_y $w -1
        gate_via $second $pair_y $w -1
    }
}

# A bare poly contact pad at L = 0.5 um has 0.074 um2 of Metal1, under the 0.09 um2 minimum
for {set k 0} {$k < $nf} {incr k} {
    set x [gate_x 0 $l $nf $k]
    foreach y [list $ina_y $inb_y] {
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
    }
}
tie_dummy [gate_x 0 $l $nf 0] [contact_x 0 $l $nf 0] $pair_y $w $l
tie_dummy [gate_x 0 $l $nf 41] [contact_x 0 $l $nf 42] $pair_y $w $l
via via1 m1 m2 -$ring_x $tailnet_y
via via1 m1 m2 $ring_x $tailnet_y
set reach [expr {$ring_x - 0.5}]
track m2 $tailnet_y -$column0 $column0
track m2 $outa_y -$column2 $reach
track m2 $outb_y -$reach $column2
track m2 $ina_y -$wide $reach
track m2 $inb_y -$reach $wide
foreach x [list -$column0 $column0] {
    via via2 m2 m3 $x $tailnet_y
}
via via2 m2 m3 -$column2 $outa_y
via via2 m2 m3 $column2 $outb_y
bus -$column0 [expr {$pair_y - 0.15}] [expr {$tail_y + 0.15}]
bus $column0 [expr {$pair_y - 0.15}] [expr {$tail_y + 0.15}]

# CASCODE TOP ROW
# Six two-finger islands d A B B A d: each unit has OUTA or OUTB on its middle contact and
# its own cascode node outside, so no two units can share diffusion.

set w 3.75
set l 1.0
set pitch 3.66
set island_nets {VSS A B B A VSS}
for {set island 0} {$island < 6} {incr island} {
    set x [expr {($island - 2.5) * $pitch}]
    device sg13_lv_nmos top$island $x $top_y $w $l 2
}
set ring_x [expr {2.5 * $pitch + 1.53 + 0.6}]
enclose psd $ring_x $top_y $w

set out_a_y [expr {$top_y + 1.3}]
set cascode_a_y [expr {$top_y + 0.65}]
set vss_y $top_y
set cascode_b_y [expr {$top_y - 0.65}]
set out_b_y [expr {$top_y - 1.3}]
set gate_a_y [expr {$top_y + $w / 2.0 + 0.22}]
set gate_b_y [expr {$top_y - $w / 2.0 - 0.22}]
for {set island 0} {$island < 6} {incr island} {
    set x [expr {($island - 2.5) * $pitch}]
    set side [lindex $island_nets $island]
    set left [contact_x $x $l 2 0]
    set right [contact_x $x $l 2 2]
    switch $side {
        A {
            via via1 m1 m2 $x $out_a_y
            via via1 m1 m2 $left $cascode_a_y
            via via1 m1 m2 $right $cascode_a_y
            gate_via [gate_x $x $l 2 0] $top_y $w 1
            gate_via [gate_x $x $l 2 1] $top_y $w 1
        }
        B {
            via via1 m1 m2 $x $out_b_y
            via via1 m1 m2 $left $cascode_b_y
            via via1 m1 m2 $right $cascode_b_y
            gate_via [gate_x $x $l 2 0] $top_y $w -1
            gate_via [gate_x $x $l 2 1] $top_y $w -1
        }
        VSS {
            foreach contact [list $left $x $right] {
                via via1 m1 m2 $contact $vss_y
            }
            tie_dummy [gate_x $x $l 2 0] $left $top_y $w $l
            tie_dummy [gate_x $x $l 2 1] $right $top_y $w $l
        }
    }
}
via via1 m1 m2 -$ring_x $vss_y
via via1 m1 m2 $ring_x $vss_y
set reach [expr {$ring_x - 0.5}]
foreach y [list $out_a_y $gate_a_y] {
    track m2 $y -$column2 $reach
}
foreach y [list $out_b_y $gate_b_y] {
    track m2 $y -$reach $column2
}
track m2 $cascode_a_y -$column1 $reach
track m2 $cascode_b_y -$reach $column1
track m2 $vss_y -$column0 $column0
via via2 m2 m3 -$column2 $out_a_y
via via2 m2 m3 -$column2 $gate_a_y
via via2 m2 m3 $column2 $out_b_y
via via2 m2 m3 $column2 $gate_b_y
via via2 m2 m3 -$column1 $cascode_a_y
via via2 m2 m3 $column1 $cascode_b_y
via via2 m2 m3 -$column0 $vss_y
via via2 m2 m3 $column0 $vss_y

# BOTTOM LOAD ROWS
# Two rows of d U U d, A B above and B A below, so the bottom devices form a cross-coupled
# quad. Two-finger units share a cascode drain, with sources and dummies on VSS.

set w 2.5
set l 6.0
set nf 6
foreach {name y order} [list bottom1 $bottom1_y {A B} bottom2 $bottom2_y {B A}] {
    device sg13_lv_nmos $name 0 $y $w $l $nf
    set ring_x [expr {[contact_x 0 $l $nf $nf] + 0.6}]
    enclose psd $ring_x $y $w

    set cascode_a_y [expr {$y + 0.7}]
    set vss_y $y
    set cascode_b_y [expr {$y - 0.7}]
    set gate_a_y [expr {$y + $w / 2.0 + 0.22}]
    set gate_b_y [expr {$y - $w / 2.0 - 0.22}]
    foreach k {0 1 3 5 6} {
        via via1 m1 m2 [contact_x 0 $l $nf $k] $vss_y
    }
    foreach unit {0 1} {
        set drain [contact_x 0 $l $nf [expr {2 * $unit + 2}]]
        set first [gate_x 0 $l $nf [expr {2 * $unit + 1}]]
        set second [gate_x 0 $l $nf [expr {2 * $unit + 2}]]
        if {[lindex $order $unit] eq "A"} {
            via via1 m1 m2 $drain $cascode_a_y
            gate_via $first $y $w 1
            gate_via $second $y $w 1
        } else {
            via via1 m1 m2 $drain $cascode_b_y
            gate_via $first $y $w -1
            gate_via $second $y $w -1
        }
    }
    tie_dummy [gate_x 0 $l $nf 0] [contact_x 0 $l $nf 0] $y $w $l
    tie_dummy [gate_x 0 $l $nf 5] [contact_x 0 $l $nf 6] $y $w $l
    via via1 m1 m2 -$ring_x $vss_y
    via via1 m1 m2 $ring_x $vss_y
    set reach [expr {$ring_x - 0.5}]
    track m2 $gate_a_y -$column2 $reach
    track m2 $gate_b_y -$reach $column2
    track m2 $cascode_a_y -$column1 $reach
    track m2 $cascode_b_y -$reach $column1
    track m2 $vss_y -$column0 $column0
    via via2 m2 m3 -$column2 $gate_a_y
    via via2 m2 m3 $column2 $gate_b_y
    via via2 m2 m3 -$column1 $cascode_a_y
    via via2 m2 m3 $column1 $cascode_b_y
    via via2 m2 m3 -$column0 $vss_y
    via via2 m2 m3 $column0 $vss_y
}

# BUS COLUMNS

set low [expr {$bottom2_y - 0.15}]
set vss_top [expr {$top_y + 0.15}]
set cascode_top [expr {$top_y + 0.8}]
set out_top [expr {$pair_y + 5.6}]
bus -$column0 $low $vss_top
bus $column0 $low $vss_top
bus -$column1 [expr {$bottom2_y - 0.85}] $cascode_top
bus $column1 [expr {$bottom2_y - 0.85}] [expr {$top_y - 0.5}]
bus -$column2 [expr {$bottom2_y - 1.62}] $out_top
bus $column2 [expr {$bottom2_y - 1.62}] $out_top

# PORTS AND NET NAMES

tag INA m2 [expr {-$wide + 0.2}] $ina_y 1
tag INB m2 [expr {$wide - 0.2}] $inb_y 1
tag OUTA m3 -$column2 [expr {$out_top - 0.3}] 1
tag OUTB m3 $column2 [expr {$out_top - 0.3}] 1
tag BIAS m2 [expr {-$wide + 0.2}] $bias_gate_y 1
tag VDD m2 [expr {-$wide + 0.2}] $vdd_y 1
tag VSS m3 -$column0 [expr {$low + 0.3}] 1
tag tail m2 0 $pair_y
tag cascode_a m2 [expr {-$column1 + 0.6}] [expr {$top_y + 0.65}]
tag cascode_b m2 [expr {$column1 - 0.6}] [expr {$top_y - 0.65}]

gds write subtractor.gds
quit -noprompt
