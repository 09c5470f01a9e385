# Test coil: 3 turns, spacing one step above the width, 100 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t3w6s6p02r100"
radius = 100.0
turns = 3
width = 6.0
spacing = 6.02
lead = 20.0
