# Test coil: 5 turns, the narrowest track and spacing at the smallest radius that fits
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t5w2s2r39p48"
radius = 39.48
turns = 5
width = 2.0
spacing = 2.0
lead = 20.0
