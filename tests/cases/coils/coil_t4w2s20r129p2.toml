# Test coil: 4 turns, the largest spacing over width at the smallest radius that fits
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t4w2s20r129p2"
radius = 129.2
turns = 4
width = 2.0
spacing = 20.0
lead = 20.0
