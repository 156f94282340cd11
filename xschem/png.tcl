# xschem's own bounding box leaves out free texts and counts the hidden parameter texts,
# so the plot area is taken from the file, with a rough size for each symbol and text
proc union {box x1 y1 x2 y2} {
  if {$box eq {}} { return [list $x1 $y1 $x2 $y2] }
  lassign $box u1 v1 u2 v2
  return [list [expr {min($u1, $x1)}] [expr {min($v1, $y1)}] [expr {max($u2, $x2)}] [expr {max($v2, $y2)}]]
}

proc extent {schematic} {
  set file [open $schematic]
  set data [read $file]
  close $file
  set box {}

  foreach {match x1 y1 x2 y2} [regexp -all -inline {(?w)^N (\S+) (\S+) (\S+) (\S+) } $data] {
    set box [union $box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
  }

  foreach {match symbol x y props} [regexp -all -inline {(?w)^C \{([^\}]*)\} (\S+) (\S+) \S+ \S+ \{([^\}]*)\}} $data] {
    set reach 110
    if {[regexp {lab=(\S+)} $props -> label]} {
      set reach [expr {30 + 12 * [string length $label]}]
    }
    set box [union $box [expr {$x - $reach}] [expr {$y - 45}] [expr {$x + $reach}] [expr {$y + 45}]]
  }

  foreach {match body x y rot flip xscale yscale} [regexp -all -inline {(?w)^T \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $data] {
    set width 0
    set lines [split $body \n]
    foreach line $lines {
      set width [expr {max($width, [string length $line])}]
    }
    set width [expr {$width * 31.0 * $xscale}]
    set height [expr {[llength $lines] * 62.0 * $yscale}]
    if {$flip} {
      set box [union $box [expr {$x - $width}] $y $x [expr {$y + $height}]]
    } else {
      set box [union $box $x $y [expr {$x + $width}] [expr {$y + $height}]]
    }
  }
  return $box
}

# Layer 13 holds the device parameters and the kit's unevaluated capacitor and resistor
# formulas, which would bury the drawing, so it is left out
proc plot {schematic svg {scale 0.7} {margin 30}} {
  global enable_layer
  set enable_layer(13) 0
  xschem enable_layers
  lassign [extent $schematic] x1 y1 x2 y2
  set x1 [expr {$x1 - $margin}]
  set y1 [expr {$y1 - $margin}]
  set x2 [expr {$x2 + $margin}]
  set y2 [expr {$y2 + $margin}]
  xschem print svg $svg [expr {round(($x2 - $x1) * $scale)}] [expr {round(($y2 - $y1) * $scale)}] $x1 $y1 $x2 $y2
}
