# Test coil: 3 turns, spacing equal to the width, 100 um outer radius
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil_t3w6s6r100"
radius = 100.0
turns = 3
width = 6.0
spacing = 6.0
lead = 20.0
