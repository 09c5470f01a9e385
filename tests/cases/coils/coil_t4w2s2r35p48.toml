# Test coil: 4 turns, the narrowest track and spacing at the smallest radius that fits
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w2s2r35p48"
radius = 35.48
turns = 4
width = 2.0
spacing = 2.0
lead = 20.0
