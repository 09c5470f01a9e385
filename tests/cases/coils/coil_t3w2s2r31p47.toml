# Test coil: 3 turns, the narrowest track and spacing at the smallest radius that fits
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t3w2s2r31p47"
radius = 31.47
turns = 3
width = 2.0
spacing = 2.0
lead = 20.0
