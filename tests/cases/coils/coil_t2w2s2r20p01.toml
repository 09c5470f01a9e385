# Test coil: 2 turns, the narrowest track and spacing at the smallest radius that fits
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t2w2s2r20p01"
radius = 20.01
turns = 2
width = 2.0
spacing = 2.0
lead = 20.0
