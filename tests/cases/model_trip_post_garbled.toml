# The trip bench's post line ends with a word in place of its zero time.
[[bench]]
name = "trip"
deck = "benches/trip.spice"
post = "tclsh benches/measure.tcl trip $SIGNOFF_DIR/trip.txt soon"
