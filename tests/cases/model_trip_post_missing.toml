# The trip bench has no post line.
[[bench]]
name = "trip"
deck = "benches/trip.spice"
